# DEVICE TABLE
# group, model, w and l in um, read from the comparator's schematic
set table {
    MT   sg13_lv_pmos 0.3  4
    M12  sg13_lv_pmos 0.5  0.5
    M34  sg13_lv_pmos 0.5  4
    M56  sg13_lv_nmos 0.3  4
    MR   sg13_lv_nmos 0.3  0.13
    PI   sg13_lv_pmos 0.5  0.26
    NI   sg13_lv_nmos 0.3  0.26
    PW   sg13_lv_pmos 1    0.26
    NW   sg13_lv_nmos 1    0.26
    NH   sg13_lv_nmos 0.5  0.26
}
foreach {group model w l} $table {
    set size($group) [list $model $w $l]
}

set gap 3.2      ;# between neighbours, room for two drops
set nmos_gap 3.4 ;# off the PMOS row's pitch, so that drops of the two rows miss
set step 0.8     ;# track pitch

source layout/procs.tcl
new_cell schwa_comparator

# WIRING
# Every device is wired on Metal1 with the generator's vias left out, as the
# ladder's switches are. A pad goes sideways to its drop, the gate up or down
# from its contact row.
proc stub {inst term net xr} {
    lassign [pin $inst $term] x y
    set reach [expr {$xr < $x ? 0.13 : -0.13}]
    rect metal1 [expr {min($x + $reach, $xr)}] [expr {$y - 0.08}] [expr {max($x + $reach, $xr)}] [expr {$y + 0.08}]
    stack 1 3 $xr $y
    drop $net $xr $y
}

proc gate {inst net} {
    lassign [pin $inst G] x y
    set lift [expr {$y + 0.75}]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $lift
    stack 1 3 $x $lift
    drop $net $x $lift
}

# A device's left pad is its generator's D and its right pad its S. The
# left half of a row is wired as the mirror image of the right half, so a
# mirrored device gets its nets on the opposite pads.
proc place {inst group x y left g right} {
    device $inst $group $x $y {botc 0 viasrc 0 viadrn 0 viagate 0}
    lassign $::bbox($inst) x1 y1 x2 y2
    stub $inst D $left [expr {$x1 - 1.0}]
    gate $inst $g
    stub $inst S $right [expr {$x2 + 1.0}]
    return [expr {$x2 - $x1}]
}

# ROWS
# A row is centred on the pair's axis at x = 0. The centre device, if any,
# sits on the axis, and each slot after it holds a mirrored pair of devices
# {inst group drain gate source} placed outward, the left one flipped in its
# wiring. Devices of one side only follow as {side inst group left gate right}.
proc row {y gap centre slots extras} {
    set right_edge [expr {-$gap / 2.0}]
    set top $y
    if {[llength $centre]} {
        lassign $centre inst group d g s
        device probe $group 0 0 {botc 0 viasrc 0 viadrn 0 viagate 0}
        set half [expr {[width probe] / 2.0}]
        select cell probe
        delete
        place $inst $group [expr {-$half}] $y $d $g $s
        set right_edge $half
    }
    set left_edge [expr {-$right_edge}]
    foreach slot $slots {
        lassign $slot left_device right_device
        lassign $right_device inst group d g s
        set w [place $inst $group [expr {$right_edge + $gap}] $y $d $g $s]
        set right_edge [expr {$right_edge + $gap + $w}]
        lassign $left_device inst group d g s
        place $inst $group [expr {$left_edge - $gap - $w}] $y $s $g $d
        set left_edge [expr {$left_edge - $gap - $w}]
    }
    foreach extra $extras {
        lassign $extra side inst group l g r
        device probe $group 0 0 {botc 0 viasrc 0 viadrn 0 viagate 0}
        set w [width probe]
        select cell probe
        delete
        if {$side eq "right"} {
            place $inst $group [expr {$right_edge + $gap}] $y $l $g $r
            set right_edge [expr {$right_edge + $gap + $w}]
        } else {
            place $inst $group [expr {$left_edge - $gap - $w}] $y $l $g $r
            set left_edge [expr {$left_edge - $gap - $w}]
        }
    }
    foreach inst [array names ::bbox] {
        lassign $::bbox($inst) - y1 - y2
        if {$y1 >= $y - 0.01 && $y1 <= $y + 0.01} { set top [expr {max($top, $y2)}] }
    }
    return [list $left_edge $right_edge $top]
}

# NMOS ROW
# The latch's NMOS half and the four reset devices mirror about the axis,
# with the clock inverter, the output inverters and the SR latch outside.
set nmos_base 2.0
lassign [row $nmos_base $nmos_gap {} {
    {{M5 M56 vss outb outa} {M6 M56 vss outa outb}}
    {{MR3 MR outa clkb vss} {MR4 MR outb clkb vss}}
    {{MR1 MR vss clkb p1} {MR2 MR vss clkb p2}}
    {{MAN NI sa outa vss} {MBN NI sb outb vss}}
} {
    {left MCN NI clkb clk vss}
    {right MQN1 NW q sb nq}
    {right MQN2 NW nq qb vss}
    {right MBN1 NH qb sa nqb}
    {right MBN2 NH nqb q vss}
}] nmos_x1 nmos_x2 nmos_top

# TRACKS
# Nets of the NMOS row alone take the lowest tracks and those of the PMOS row
# alone the highest, so that drops from the two rows meet only on the nets
# they share. Each side of the latch and the pair sees the same neighbour,
# and empty tracks (-) keep the latch, the pair's drains and the inputs
# apart, because coupling between them reads as offset.
set order {vss nq nqb sa sb q qb clk - - outa - - clkb - - outb - - p1 tail p2 - - inn inp vdd}
set nets [lsearch -all -inline -not $order -]
set zone_bottom [expr {$nmos_top + 2.0 + 2.0}]
set i 0
foreach net $order {
    if {$net ne "-"} { set track($net) [expr {$zone_bottom + $step * $i}] }
    incr i
}
set zone_top $track(vdd)

# PMOS ROW
# Pair halves ABBA about the tail switch on the axis, a dummy at each end,
# then the latch's PMOS half and the output inverters. The dummies are tied
# to vdd on every terminal, so LVS drops them.
set pmos_base [expr {$zone_top + 2.5 + 2.0}]
lassign [row $pmos_base $gap {MT MT tail clkb vdd} {
    {{M2A M12 p2 inn tail} {M2B M12 p2 inn tail}}
    {{M1A M12 p1 inp tail} {M1B M12 p1 inp tail}}
    {{pair_dummya M12 vdd vdd vdd} {pair_dummyb M12 vdd vdd vdd}}
    {{M3 M34 outa outb p1} {M4 M34 outb outa p2}}
    {{MAP PI sa outa vdd} {MBP PI sb outb vdd}}
} {
    {left MCP PI clkb clk vdd}
    {right MQP1 PI q sb vdd}
    {right MQP2 PI vdd qb q}
    {right MBP1 PW qb sa vdd}
    {right MBP2 PW vdd q qb}
}] pmos_x1 pmos_x2 pmos_top

# RINGS
# The NMOS row sits in a substrate ring on vss, its drop at the upper left
# corner, and the PMOS row in an n-well ring on vdd, its drop at the lower
# left corner, so both drops face the tracks.
set margin 2.4
set x1 [expr {min($nmos_x1, $pmos_x1) - $margin}]
set x2 [expr {max($nmos_x2, $pmos_x2) + $margin}]
guard_ring $x1 [expr {$nmos_base - 2.0}] $x2 [expr {$nmos_top + 2.0}]
stack 1 3 $x1 [expr {$nmos_top + 2.0}]
drop vss $x1 [expr {$nmos_top + 2.0}]
well_ring $x1 [expr {$pmos_base - 2.0}] $x2 [expr {$pmos_top + 2.0}]
stack 1 3 $x1 [expr {$pmos_base - 2.0}]
drop vdd $x1 [expr {$pmos_base - 2.0}]

# DRAWING THE TRACKS
check_drops

foreach net $nets {
    set xs [lmap one $drops {expr {[lindex $one 0] eq $net ? [lindex $one 1] : [continue]}}]
    set left($net) [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect metal4 [expr {$left($net) - 0.25}] [expr {$track($net) - 0.15}] [expr {$right + 0.25}] [expr {$track($net) + 0.15}]
}
foreach one $drops {
    lassign $one net x y
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
    via 3 $x $track($net)
}

# PORTS
foreach port {vdd vss inp inn clk q} {
    box [grid $left($port)]um [grid $track($port)]um [grid $left($port)]um [grid $track($port)]um
    label $port c metal4
}

write_gds schwa_comparator [file join .. schwa_comparator.gds]
quit -noprompt
