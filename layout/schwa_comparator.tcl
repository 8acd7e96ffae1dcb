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
set nmos_gap 3.6 ;# off the PMOS row's pitch, so that drops of the two rows miss
set step 0.8     ;# track pitch

source layout/procs.tcl
new_cell schwa_comparator


# WIRING
# Every device is drawn without the generator's vias, so the shared stub and
# gate procedures wire it on Metal1.

# width of a device before it is placed
proc probe_width {group} {
    device probe $group 0 0 {botc 0 viasrc 0 viadrn 0 viagate 0}
    set w [width probe]
    select cell probe
    delete
    unset ::bbox(probe)
    return $w
}

# A device is centred in a slot of half width half about xc, and its pads
# drop one micron outside the slot, so that devices of unequal width in a
# mirrored slot still drop at mirrored places. The generator's D is the left
# pad and S the right one.
proc place {inst group xc y half left g right} {
    set w [probe_width $group]
    device $inst $group [expr {$xc - $w / 2.0}] $y {botc 0 viasrc 0 viadrn 0 viagate 0}
    stub $inst D $left [expr {$xc - $half - 1.0}]
    gate $inst $g
    stub $inst S $right [expr {$xc + $half + 1.0}]
}

# ROWS
# A mirrored row is centred on the pair's axis at x = 0. The centre device, if any,
# sits on the axis, and each slot after it holds a mirrored pair of devices
# {inst group inner gate outer} placed outward, the inner net on the pad
# nearer the axis.
proc mirrored_row {y gap centre slots} {
    set edge [expr {-$gap / 2.0}]
    if {[llength $centre]} {
        lassign $centre inst group d g s
        set half [expr {[probe_width $group] / 2.0}]
        place $inst $group 0 $y $half $d $g $s
        set edge $half
    }
    foreach slot $slots {
        lassign $slot left_device right_device
        set half [expr {max([probe_width [lindex $left_device 1]], [probe_width [lindex $right_device 1]]) / 2.0}]
        set xc [expr {$edge + $gap + $half}]
        lassign $right_device inst group inner g outer
        place $inst $group $xc $y $half $inner $g $outer
        lassign $left_device inst group inner g outer
        place $inst $group [expr {-$xc}] $y $half $outer $g $inner
        set edge [expr {$xc + $half}]
    }
    set top $y
    foreach inst [array names ::bbox] {
        lassign $::bbox($inst) - y1 - y2
        if {abs($y1 - $y) < 0.01} { set top [expr {max($top, $y2)}] }
    }
    return [list [expr {-$edge}] $edge $top]
}

# NMOS ROW
# The latch's NMOS half, the reset devices, both inverter stages, the SR
# latch and the clock inverter, each as a mirrored pair about the axis. The
# SR latch's halves differ in width on purpose (see the schematic).
set nmos_base 2.0
lassign [mirrored_row $nmos_base $nmos_gap {} {
    {{M5 M56 vss outb outa} {M6 M56 vss outa outb}}
    {{MR3 MR outa clkb vss} {MR4 MR outb clkb vss}}
    {{MR1 MR vss clkb p1} {MR2 MR vss clkb p2}}
    {{MAN NI sa outa vss} {MBN NI sb outb vss}}
    {{MA2N NI ra sa vss} {MB2N NI rb sb vss}}
    {{MQN1 NW q ra vss} {MBN1 NH qb rb vss}}
    {{MQN2 NW vss qb q} {MBN2 NH vss q qb}}
    {{MCNA NI clkb clk vss} {MCNB NI clkb clk vss}}
}] nmos_x1 nmos_x2 nmos_top

# TRACKS
# Mirrored nets with drops on both sides lie on neighbouring tracks between
# two vss shields (S), so each sees the same neighbours. Mirrored nets with
# drops on one side only (ra|rb, sa|sb, nq|nqb) share one track split at the
# axis. Nets of the NMOS row alone take the lowest tracks and those of the
# PMOS row alone the highest.
set order {vss - q qb S ra|rb sa|sb S clk S outa outb S clkb S p1 p2 S tail S inn inp S nq|nqb vdd}
set pairs {q qb outa outb p1 p2 inn inp}
set zone_bottom [expr {$nmos_top + 2.0 + 2.0}]
set shields {}
set i 0
foreach name $order {
    set y [expr {$zone_bottom + $step * $i}]
    if {$name eq "S"} { lappend shields $y }
    foreach net [split $name |] {
        if {$net ni {- S}} { set track($net) $y }
    }
    incr i
}
set nets [array names track]
set zone_top $track(vdd)

# PMOS ROW
# Pair halves ABBA about the tail switch on the axis, a dummy at each end,
# then the latch's PMOS half, both inverter stages, the SR latch and the
# clock inverter. The dummies are tied to vdd on every terminal, so LVS
# drops them.
set pmos_base [expr {$zone_top + 2.5 + 2.0}]
lassign [mirrored_row $pmos_base $gap {MT MT tail clkb vdd} {
    {{M2A M12 tail inn p2} {M2B M12 tail inn p2}}
    {{M1A M12 p1 inp tail} {M1B M12 p1 inp tail}}
    {{pair_dummya M12 vdd vdd vdd} {pair_dummyb M12 vdd vdd vdd}}
    {{M3 M34 outa outb p1} {M4 M34 outb outa p2}}
    {{MAP PI sa outa vdd} {MBP PI sb outb vdd}}
    {{MA2P PI ra sa vdd} {MB2P PI rb sb vdd}}
    {{MQP1 PI nq ra vdd} {MBP1 PW nqb rb vdd}}
    {{MQP2 PI q qb nq} {MBP2 PW qb q nqb}}
    {{MCPA PI clkb clk vdd} {MCPB PI clkb clk vdd}}
}] pmos_x1 pmos_x2 pmos_top

# RINGS
# The NMOS row sits in a substrate ring on vss and the PMOS row in an n-well
# ring on vdd, each with a drop at both corners that face the tracks.
set margin 2.4
set x1 [expr {min($nmos_x1, $pmos_x1) - $margin}]
set x2 [expr {-$x1}]
guard_ring $x1 [expr {$nmos_base - 2.0}] $x2 [expr {$nmos_top + 2.0}]
well_ring $x1 [expr {$pmos_base - 2.0}] $x2 [expr {$pmos_top + 2.0}]
foreach x [list $x1 $x2] {
    stack 1 3 $x [expr {$nmos_top + 2.0}]
    drop vss $x [expr {$nmos_top + 2.0}]
    stack 1 3 $x [expr {$pmos_base - 2.0}]
    drop vdd $x [expr {$pmos_base - 2.0}]
}

# DRAWING THE TRACKS
# A track runs between its outermost drops. The nets of a neighbouring pair
# get the same extent, mirrored, whatever their own drops.
check_drops

foreach net $nets {
    set xs [lmap one $drops {expr {[lindex $one 0] eq $net ? [lindex $one 1] : [continue]}}]
    set left($net) [tcl::mathfunc::min {*}$xs]
    set right($net) [tcl::mathfunc::max {*}$xs]
}
foreach {a b} $pairs {
    set reach [tcl::mathfunc::max [expr {-$left($a)}] $right($a) [expr {-$left($b)}] $right($b)]
    foreach net [list $a $b] {
        set left($net) [expr {-$reach}]
        set right($net) $reach
    }
}
foreach net $nets {
    rect metal4 [expr {$left($net) - 0.25}] [expr {$track($net) - 0.15}] [expr {$right($net) + 0.25}] [expr {$track($net) + 0.15}]
}
foreach one $drops {
    lassign $one net x y
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
    via 3 $x $track($net)
}

# SHIELDS
# The vss shields span the vss track's width and hang from Metal3 runs at
# the ring's corners, outside every other track.
foreach x [list $x1 $x2] {
    rect metal3 [expr {$x - 0.15}] $track(vss) [expr {$x + 0.15}] [lindex $shields end]
    foreach y $shields {
        rect metal4 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
        via 3 $x $y
    }
}

# PORTS
foreach port {vdd vss inp inn clk q} {
    box [grid $left($port)]um [grid $track($port)]um [grid $left($port)]um [grid $track($port)]um
    label $port c metal4
}

write_gds schwa_comparator [file join .. schwa_comparator.gds]
quit -noprompt
