# DEVICE TABLE
# group, model, w and l in um, count (each side for a matched pair), read from
# the op-amp and trim DAC schematics. The steering fixes the unit split: three
# segments of 16 for t5 and t4, then binary groups.
set table {
    MT   sg13_lv_pmos 0.92 10   4
    MTC  sg13_lv_pmos 0.92 2    4
    M12  sg13_lv_pmos 4.8  3    2
    M34  sg13_lv_nmos 0.8  2.5  1
    R34  rhigh        0.5  150  1
    C34  cap_cmim     24.5 24.5 1
    MP   sg13_lv_pmos 1    10   30
    M5B  sg13_lv_nmos 9.75 1.5  1
    M5   sg13_lv_nmos 2    0.5  1
    RZ   rppd         0.5  200  1
    CC   cap_cmim     17.5 17.5 1
    CIN  cap_cmim     18   18   1
    MRT  sg13_lv_pmos 1    10   1
    MRTC sg13_lv_pmos 1    2    1
    MRAB sg13_lv_pmos 12   7    1
    MNAX sg13_lv_nmos 2    160  1
    MLS  sg13_lv_nmos 1    40   1
    MR   sg13_lv_nmos 0.5  80   41
    MRD  sg13_lv_nmos 0.5  80   8
    MU   sg13_lv_nmos 0.5  80   64
    MS   sg13_lv_nmos 0.15 0.13 28
    MPI  sg13_lv_pmos 0.3  0.13 12
    RD   rhigh        0.5  135  10
    MF   sg13_lv_nmos 4    1    1
}
foreach {group model w l count} $table {
    set size($group) [list $model $w $l $count]
}
proc count {group} { return [lindex $::size($group) 3] }

# A long resistor is cut into an even number of straight strips in series, each
# no longer than this (um).
set strip_max 140

source layout/procs.tcl
new_cell schwa_core

# DROPS AND TRACKS
# Every net has one Metal4 track below the cells. A pin reaches it by a Metal3
# drop straight down, so drops of different nets must never share an x.

proc tie_drain {inst} { tie_end $inst D }

# D is the left end and S the right end of a device as drawn
proc tie_end {inst term} {
    lassign [pin $inst $term] x y
    lassign [pin $inst G] gx gy
    if {$term eq "D"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.45}] [expr {$gy + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.45}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$gy + 0.105}]
    }
}

# RINGS
# Each ring reaches its net by one drop, at the left end of its lower edge
# unless a tap position is given.
proc ptap_ring {net x1 y1 x2 y2 {tap {}}} {
    guard_ring $x1 $y1 $x2 $y2
    if {$tap ne "none"} { ring_drop $net [expr {$tap eq "" ? $x1 : $tap}] $y1 }
}

proc nwell_ring {net x1 y1 x2 y2} {
    well_ring $x1 $y1 $x2 $y2
    ring_drop $net $x1 $y1
}

# ROW OF SINGLE DEVICES
# Each device stands alone with its three drops; a group gets a ring of its own.
set gap 3.2
set margin 2.4
set base 2.0
proc row_group {ring net items} {
    global cursor gap margin base
    set x [expr {$cursor + $margin}]
    set top $base
    foreach {inst group d g s} $items {
        device $inst $group $x $base {botc 0}
        wire $inst $d $g $s
        set x [expr {$x + [width $inst] + $gap}]
        set top [expr {max($top, $base + [height $inst])}]
    }
    set x2 [expr {$x - $gap + $margin}]
    $ring $net $cursor [expr {$base - 2.0}] $x2 [expr {$top + 2.0}]
    set ::row_span [list $cursor $x2 [expr {$top + 2.0}]]
    set cursor [expr {$x2 + 6.0}]
}

# COLUMN OF DEVICES SHARING GATE ROWS
# Neighbours overlap by one gate-contact row, so every gate in a column is one
# poly net. Drains go left on Metal2 to their bus; sources go right to the
# ring, which is the source net, or to a drop when a net is given.
set clear 1.2
proc column {x y items {source_net {}}} {
    set top $y
    foreach {inst group drain kind} $items {
        device $inst $group $x $y
        switch $kind {
            unit { stub $inst D $drain [dict get $::bus $drain] }
            dummy {
                tie $inst
                stub $inst D $drain [dict get $::bus $drain]
                lassign [pin $inst S] sx sy
                rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.5}] [expr {$sy + 0.1}]
            }
        }
        if {$kind ne "dummy"} {
            lassign [pin $inst S] sx sy
            if {$source_net ne ""} {
                stub $inst S $source_net [expr {$x + [width $inst] + 1.0}]
            } else {
                set ring_x [expr {$x + [width $inst] + $::clear}]
                rect metal2 $sx [expr {$sy - 0.1}] $ring_x [expr {$sy + 0.1}]
                via 1 $ring_x $sy
            }
        }
        set top [expr {$y + [height $inst]}]
        set y [expr {$top - 0.3}]
    }
    return $top
}

# RESISTOR STRIPS
# Strips stand side by side on a 2 um pitch. Joints alternate between the top
# and bottom pads, starting at the top, so an even chain has both ends at the
# bottom. A joint that passes over other pads is lifted to Metal3.
proc strips {prefix group count} {
    global cursor base
    for {set k 0} {$k < $count} {incr k} {
        device ${prefix}_$k $group [expr {$cursor + 2.0 + 2.0 * $k}] $base
    }
    set cursor [expr {$cursor + 2.0 * $count + 6.0}]
}

proc chain {prefix positions} {
    for {set k 1} {$k < [llength $positions]} {incr k} {
        set a [lindex $positions [expr {$k - 1}]]
        set b [lindex $positions $k]
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign [pin ${prefix}_$a $end] x1 y1
        lassign [pin ${prefix}_$b $end] x2 y2
        set layer metal2
        if {abs($a - $b) > 1} {
            via 2 $x1 $y1
            via 2 $x2 $y2
            set layer metal3
        }
        rect $layer [expr {min($x1, $x2) - 0.25}] [expr {$y1 - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y1 + 0.25}]
    }
}

# a strip's pad to its net, optionally by a Metal2 stub sideways
proc tap {inst end net {offset 0}} {
    lassign [pin $inst $end] x y
    set xs [expr {$x + $offset}]
    rect metal2 [expr {min($x, $xs) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $xs) + 0.25}] [expr {$y + 0.25}]
    via 2 $xs $y
    drop $net $xs $y
}

proc segments {group} {
    return [expr {2 * int(ceil([lindex $::size($group) 2] / (2.0 * $::strip_max)))}]
}

proc strip_group {group count} {
    lassign $::size($group) model w l
    set ::size(${group}strip) [list $model $w [expr {$l / $count}] 1]
    return ${group}strip
}

# CAPACITORS
# The top plate (TopMetal1) leaves downward to a TopVia1 stack, the bottom
# plate (Metal5) by a tab on the right.
proc capacitor {inst group top_net bottom_net} {
    global cursor base
    device $inst $group $cursor $base
    lassign $::bbox($inst) x1 y1 x2 y2
    lassign [pin $inst C1] cx cy
    set ys [expr {$y1 - 3.0}]
    rect metal6 [expr {$cx - 1.0}] [expr {$ys - 1.0}] [expr {$cx + 1.0}] $cy
    stack 3 6 $cx $ys
    drop $top_net $cx $ys
    lassign [pin $inst C2] bx by
    set xs [expr {$x2 + 2.5}]
    rect metal5 $bx [expr {$by - 0.5}] $xs [expr {$by + 0.5}]
    stack 3 5 $xs $by
    drop $bottom_net $xs $by
    set cursor [expr {$xs + 6.0}]
}

set cursor 0.0

# OP-AMP: DEGENERATION BYPASS
capacitor C4 C34 source_out vss
capacitor C3 C34 source_in vss

# OP-AMP: MIRROR DEGENERATION
# R3 and R4 are cut into strips and interleaved ABBA.
set count [segments R34]
strips R34 [strip_group R34 $count] [expr {2 * $count}]
set strips(R3) {}
set strips(R4) {}
for {set k 0} {$k < $count} {incr k} {
    lappend strips([expr {$k % 2 ? "R4" : "R3"}]) [expr {2 * $k}]
    lappend strips([expr {$k % 2 ? "R3" : "R4"}]) [expr {2 * $k + 1}]
}
foreach {name head} {R3 source_in R4 source_out} {
    chain R34 $strips($name)
    tap R34_[lindex $strips($name) 0] R2 $head
    tap R34_[lindex $strips($name) end] R2 vss
}

# OP-AMP: TAIL SOURCES AND SECOND-STAGE LOAD
# MT and MP share pbias and a column; the tail sources sit at its middle.
set bus [dict create out [expr {$cursor + 1.0}] tail_source [expr {$cursor + 2.2}] pbias [expr {$cursor + 3.4}]]
set column_x [expr {$cursor + 6.0}]
set loads {}
for {set k 0} {$k < [count MP]} {incr k} { lappend loads MP$k MP out unit }
set middle [expr {[count MP] / 2 * 4}]
set tails {}
for {set k 0} {$k < [count MT]} {incr k} { lappend tails MT$k MT tail_source unit }
set items [concat {load_dummya MP pbias dummy} [lrange $loads 0 [expr {$middle - 1}]] $tails \
        [lrange $loads $middle end] {load_dummyb MP pbias dummy}]
set top [column $column_x $base $items]
set x2 [expr {$column_x + [width MP0] + $clear}]
nwell_ring vdd [expr {$column_x - $clear}] [expr {$base - $clear}] $x2 [expr {$top + $clear}]
set cursor [expr {$x2 + 6.0}]

set bus [dict create tail [expr {$cursor + 1.0}] pcas [expr {$cursor + 2.2}]]
set column_x [expr {$cursor + 4.8}]
set items {cascode_dummya MTC pcas dummy}
for {set k 0} {$k < [count MTC]} {incr k} { lappend items MTC$k MTC tail unit }
lappend items cascode_dummyb MTC pcas dummy
set top [column $column_x $base $items tail_source]
set x2 [expr {$column_x + [width MTC0] + $clear + 1.6}]
nwell_ring vdd [expr {$column_x - $clear}] [expr {$base - $clear}] $x2 [expr {$top + $clear}]
set cursor [expr {$x2 + 6.0}]

# OP-AMP: INPUT CAPACITOR
# Left of RZ, because the ld2 track on Metal5 starts at RZ's tap and would
# cross a bottom plate further right.
capacitor CIN CIN inp vss

# OP-AMP: COMPENSATION
# RZ runs from zero to ld2, both ends on the bottom pads.
capacitor CC CC zero out
set count [segments RZ]
strips RZ [strip_group RZ $count] $count
set positions {}
for {set k 0} {$k < $count} {incr k} { lappend positions $k }
chain RZ $positions
tap RZ_0 R2 zero
tap RZ_[expr {$count - 1}] R2 ld2

# OP-AMP: INPUT PAIR
# Common centroid along the row (ABBA, or ABAB for an odd count a side), with
# a dummy at each end, all in one well on tail.
set half {}
for {set k 0} {$k < [count M12]} {incr k} { lappend half [expr {$k % 2 ? "B" : "A"}] }
if {[count M12] % 2} {
    set order [concat $half [string map {A B B A} $half]]
} else {
    set order [concat $half [lreverse $half]]
}
set pair {pair_dummya M12 tail tail tail}
set k 0
foreach side $order {
    if {$side eq "A"} {
        lappend pair M1_$k M12 ld2 inp tail
    } else {
        lappend pair M2_$k M12 ld1 inn tail
    }
    incr k
}
lappend pair pair_dummyb M12 tail tail tail
row_group nwell_ring tail $pair
set pair_top [lindex $row_span 2]

# OP-AMP: MIRROR LOAD AND SECOND STAGE
row_group ptap_ring vss {M5 M5 midpoint ld2 vss M5B M5B out ld2 midpoint
    mirror_dummya M34 vss vss vss M3 M34 ld1 ld1 source_in
    M4 M34 ld2 ld1 source_out mirror_dummyb M34 vss vss vss}
lassign $row_span - mirror_x2 mirror_top

# TRIM DAC: STEERING SWITCHES
# Each group's two switches stand side by side with the group node between
# them (a switch's source and drain are interchangeable), in the order of the
# group buses above. The wider gap to the mirror row is left for the buses
# that come down from the unit array.
set cursor [expr {$cursor + 7.0}]
set items {MHB MS vdd search_b gh MHA MS gh search ld2}
set index 0
foreach {net select} {g1 t1 g0 t0 g2 t2 g3 t3 gt1 st1 gt3 st3 gt2 t5} {
    lappend items MSB$index MS ld2 ${select}_b $net MSA$index MS $net $select ld1
    incr index
}
row_group ptap_ring vss $items
set switch_x1 [lindex $row_span 0]

# UPPER LEVELS
# ld1, ld2 and the group nodes are joined above the op-amp's rows, clear of
# the supply tracks below: ld1 and ld2 on minimum-width Metal5 nearest the
# rows, then one Metal4 level for each group. Coupling between ld1 and ld2
# costs more phase margin than load to ground, so the wider steps keep ld2
# away from ld1 and from gt2, which the middle code puts on ld1.
set band_top [expr {max($pair_top, $mirror_top, [lindex $row_span 2]) + 1.2}]
set upper {}
set y $band_top
foreach {net step} {ld2 2.4 ld1 1.2 gt2 2.4 gh 1.2 g1 1.2 g0 1.2 g2 1.2 g3 1.2 gt1 1.2 gt3 0} {
    lappend upper $net
    set level($net) $y
    set y [expr {$y + $step}]
}

# TRIM DAC: UNIT ARRAY
# Two columns of units face each other across a channel of buses, so a unit's
# drain reaches its bus in a few um and every bus is half the array high.
# Each row holds one group on both sides, which keeps every group's centroid
# on the array's vertical axis, and the rows of each group are spread
# symmetrically about the middle. The units of the left column have source
# and drain swapped, so that both columns' drains face the channel. Both
# columns share one ring for each of three blocks, whose top and bottom edges
# keep every unit within LU.b of a tie. Three blocks of 19 rows split the
# array symmetrically about its middle row.
set lower {}
foreach {group net rows} {MU gt1 4 MU gt2 4 MU gt3 4 MU g3 2 MU g2 1 MR x 10 MRD nref 2} {
    for {set k 0} {$k < $rows} {incr k} {
        lappend lower [list [expr {($k + 0.5) / $rows}] $group $net $group $net]
    }
}
set lower [lmap one [lsort -real -index 0 $lower] {lrange $one 1 end}]
# A row with two nets must have the left net's bus left of the right net's,
# or their stubs overlap on Metal2.
set middle {{MU gh MU g0} {MU g1 MU g1} {MR x dummy nref}}
set rows [concat $lower $middle [lreverse $lower]]
set blocks [list [lrange $rows 0 18] [lrange $rows 19 37] [lrange $rows 38 end]]

# gt2, x and nref have a bus at each side of the channel, so that their rows
# need no long stub beside the other groups' rows. gt2, which the middle code
# puts on ld1, is kept a little further from the rest.
set channel_nets {gt2 x nref gh g1 g0 g2 g3 gt1 gt3 nref x gt2}
set channel_gaps {1.35 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 0.85 1.35 0}
device trim_probe MR 0 0
set unit_width [width trim_probe]
select cell trim_probe
delete
set channel [expr {2.0 + [tcl::mathop::+ {*}$channel_gaps]}]
set left_x [expr {($mirror_x2 + $switch_x1) / 2.0 - $channel / 2.0 - $unit_width}]
set right_x [expr {$left_x + $unit_width + $channel}]
set x [expr {$left_x + $unit_width + 1.0}]
foreach net $channel_nets space $channel_gaps {
    if {![info exists channel_left($net)]} { set channel_left($net) $x }
    set channel_right($net) $x
    set x [expr {$x + $space}]
}
set ring_x1 [expr {$left_x - $clear}]
set ring_x2 [expr {$right_x + $unit_width + $clear}]

# a unit's drain to its bus, its source to the ring
proc array_unit {inst group net side bottom} {
    global ring_x1 ring_x2 bus_top
    if {$side eq "left"} {
        lassign {S D} inner outer
        set ring $ring_x1
        set xb $::channel_left($net)
    } else {
        lassign {D S} inner outer
        set ring $ring_x2
        set xb $::channel_right($net)
    }
    lassign [pin $inst $inner] ix iy
    lassign [pin $inst $outer] ox oy
    if {$group eq "dummy"} {
        tie $inst
    } else {
        rect metal2 [expr {min($ox, $ring)}] [expr {$oy - 0.1}] [expr {max($ox, $ring)}] [expr {$oy + 0.1}]
        via 1 $ring $oy
    }
    if {$group eq "dummy" || $group eq "MRD"} {
        set extend [expr {$outer eq "D" ? -0.5 : 0.5}]
        if {$group eq "dummy"} {
            rect metal2 [expr {min($ox, $ox + $extend)}] [expr {$oy - 0.1}] [expr {max($ox, $ox + $extend)}] [expr {$oy + 0.1}]
        } else {
            tie_end $inst $inner
        }
        if {!$bottom} {
            rect metal2 [expr {min($ix, $ix - $extend)}] [expr {$iy - 0.1}] [expr {max($ix, $ix - $extend)}] [expr {$iy + 0.1}]
            return
        }
    }
    rect metal2 [expr {min($ix, $xb)}] [expr {$iy - 0.1}] [expr {max($ix, $xb)}] [expr {$iy + 0.1}]
    via 2 $xb $iy
    set key [list $net $xb]
    if {![info exists bus_top($key)] || $iy > $bus_top($key)} { set bus_top($key) $iy }
}

set y [expr {$level([lindex $upper end]) + 2.0 + $clear}]
set unit_count 0
set b 0
foreach block $blocks {
    set ring_y1 [expr {$y - $clear}]
    set block [concat {{dummy nref dummy nref}} $block {{dummy nref dummy nref}}]
    set last [expr {[llength $block] - 1}]
    set k 0
    foreach row $block {
        lassign $row left_group left_net right_group right_net
        foreach side {left right} group [list $left_group $right_group] net [list $left_net $right_net] {
            set size_group [expr {$group eq "dummy" ? "MR" : $group}]
            set inst [expr {$group eq "dummy" ? "trim_dummy[incr unit_count]" : "trim_unit[incr unit_count]"}]
            lassign [device $inst $size_group [expr {$side eq "left" ? $left_x : $right_x}] $y] ux1 uy1 ux2 uy2
            array_unit $inst $group $net $side [expr {$k == 0}]
            if {$group ne "dummy"} { lappend centres($net) [expr {($ux1 + $ux2) / 2.0}] [expr {($uy1 + $uy2) / 2.0}] }
        }
        incr k
        set top [expr {$y + [height $inst]}]
        set y [expr {$top - 0.3}]
    }
    ptap_ring vss $ring_x1 $ring_y1 $ring_x2 [expr {$top + $clear}] [expr {$b ? "none" : $switch_x1}]
    set y [expr {$top + 2 * $clear}]
    incr b
}
foreach key [array names bus_top] { drop {*}$key $bus_top($key) }
set array_right $ring_x2

# GROUP CENTROIDS
# Every group of more than one unit must be centred on the array, or the
# script stops with no GDS. The single units and the odd reference unit can't be.
set all [concat {*}[lmap net [array names centres] {set centres($net)}]]
set xs [lmap {x y} $all {set x}]
set ys [lmap {x y} $all {set y}]
set array_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
set array_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
foreach net {gt1 gt2 gt3 g3 g2 g1 nref} {
    set n [expr {[llength $centres($net)] / 2}]
    set cx [expr {[tcl::mathop::+ {*}[lmap {x y} $centres($net) {set x}]] / $n - $array_x}]
    set cy [expr {[tcl::mathop::+ {*}[lmap {x y} $centres($net) {set y}]] / $n - $array_y}]
    puts "centroid $net: $n units, [format {%.3f %.3f} $cx $cy] um from the array's"
    if {abs($cx) > 0.01 || abs($cy) > 0.01} {
        puts stderr "group $net is off the array's centroid"
        quit -noprompt
    }
}

# TRIM DAC: SUBTRACTING MIRROR AND LEVEL SHIFT
# Short enough to sit under the unit array.
set bus [dict create da [expr {$cursor + 1.0}] x [expr {$cursor + 2.2}]]
set column_x [expr {$cursor + 4.8}]
set y $base
set ring_x1 [expr {$column_x - $clear}]
set ring_y1 [expr {$y - $clear}]
set top [column $column_x $y [list trim_mirror_dummya MNAX da dummy MNA MNAX da unit \
        MNX MNAX x unit trim_mirror_dummyb MNAX da dummy]]
set y [expr {$top + 1.0}]
device MLS MLS $column_x $y
tie_drain MLS
stub MLS D x [dict get $bus x]
stub MLS S nref [expr {$column_x + [width MLS] + 1.0}]
set top [expr {$y + [height MLS]}]
set ring_x2 [expr {$column_x + max([width MNA], [width MLS]) + $clear}]
ptap_ring vss $ring_x1 $ring_y1 $ring_x2 [expr {$top + $clear}]
set cursor [expr {max($ring_x2, $array_right) + 4.0}]

# TRIM DAC: DRIVE DIVIDER
# RD[9] (vcm to vdiv) is the first strip, so vdiv is the first top joint.
strips RD RD [count RD]
set positions {}
for {set k 0} {$k < [count RD]} {incr k} { lappend positions $k }
chain RD $positions
tap RD_0 R2 vcm
tap RD_0 R1 vdiv -1.5
tap RD_[expr {[count RD] - 1}] R2 foot

# TRIM DAC: REPLICA AND INVERTERS
row_group nwell_ring tail_r {MRA MRAB da vcm tail_r MRB MRAB x vdiv tail_r}
row_group nwell_ring vdd {MRT MRT rt pbias vdd MRTC MRTC tail_r pcas rt
    MPI0 MPI t5_b t5 vdd MPI1 MPI st1 st1_b vdd MPI2 MPI st3 st3_b vdd MPI3 MPI t3_b t3 vdd
    MPI4 MPI t2_b t2 vdd MPI5 MPI t1_b t1 vdd MPI6 MPI t0_b t0 vdd MPI7 MPI search_b search vdd
    MPO1 MPI nor_mid t5 vdd MPO2 MPI st1_b t4 nor_mid MPD0 MPI st3_b t4 vdd MPD1 MPI st3_b t5 vdd}
row_group ptap_ring vss {MF MF foot da vss
    MNI0 MS t5_b t5 vss MNI1 MS st1 st1_b vss MNI2 MS st3 st3_b vss MNI3 MS t3_b t3 vss
    MNI4 MS t2_b t2 vss MNI5 MS t1_b t1 vss MNI6 MS t0_b t0 vss MNI7 MS search_b search vss
    MNO0 MS st1_b t4 vss MNO1 MS st1_b t5 vss MND1 MS st3_b t5 nand_mid MND2 MS nand_mid t4 vss}

# TRACKS
select top cell
set zone [expr {[lindex [box values] 1] - 3.0}]
select clear
# The output and the compensation node take the tracks nearest the cells,
# with a supply track between them.
set first {out vss zero vdd}
set nets [concat $first [lmap one [lsort -unique [lmap one $drops {lindex $one 0}]] {
    expr {$one in $first || $one in $upper ? [continue] : $one}
}]]
set i 0
foreach net $nets {
    set track($net) [expr {$zone - 1.5 * $i}]
    incr i
}
foreach net $upper { set track($net) $level($net) }

check_drops

foreach net [concat $nets $upper] {
    set xs [lmap one $drops {expr {[lindex $one 0] eq $net ? [lindex $one 1] : [continue]}}]
    set left($net) [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set y $track($net)
    if {$net in {ld1 ld2}} {
        rect metal5 [expr {$left($net) - 0.25}] [expr {$y - 0.1}] [expr {$right + 0.25}] [expr {$y + 0.1}]
    } elseif {$net in $upper} {
        rect metal4 [expr {$left($net) - 0.25}] [expr {$y - 0.1}] [expr {$right + 0.25}] [expr {$y + 0.1}]
    } else {
        rect metal4 [expr {$left($net) - 0.25}] [expr {$y - 0.18}] [expr {$right + 0.25}] [expr {$y + 0.18}]
    }
}
foreach one $drops {
    lassign $one net x y
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
    via 3 $x $track($net)
    if {$net in {ld1 ld2}} { via 4 $x $track($net) }
}

# PORTS
foreach port {vdd vss inp inn out vcm pbias pcas t5 t4 t3 t2 t1 t0 search} {
    box [grid $left($port)]um [grid $track($port)]um [grid $left($port)]um [grid $track($port)]um
    label $port c metal4
}

write_gds schwa_core [file join .. schwa_core.gds]
quit -noprompt
