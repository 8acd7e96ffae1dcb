# DEVICE TABLE
# group, model, w and l in um, read from the ladder's schematic
set table {
    RS   rhigh        1.8   137
    MPT  sg13_lv_pmos 2     0.13
    MNT  sg13_lv_nmos 2     0.13
    MPC  sg13_lv_pmos 0.5   0.13
    MNC  sg13_lv_nmos 0.5   0.13
    MPV  sg13_lv_pmos 0.5   0.13
    MNV  sg13_lv_nmos 0.5   0.13
    MPS  sg13_lv_pmos 4     0.13
    MNS  sg13_lv_nmos 4     0.13
    MPI  sg13_lv_pmos 0.3   0.13
    MNI  sg13_lv_nmos 0.15  0.13
    CL   cap_cmim     18    18
}
foreach {group model w l} $table {
    set size($group) [list $model $w $l]
}

# 16 segments of 4 unit strips, with taps for gains 16, 8, 4, 2 and 1 above
# segments 0, 1, 3, 7 and 15
set segments 16
set units 4
set pitch 2.7    ;# leaves 0.5 um between neighbours' SalBlock (Sal.b)
set step 0.8     ;# track and joint level pitch

source layout/procs.tcl
new_cell schwa_ladder

# ORDER
# Strip positions run left to right. Every segment takes one strip from each
# run of the order 0..15, 15..0, 0..15, 15..0, which puts all 16 centroids on
# the array's own.
set order {}
for {set k 0} {$k < $units} {incr k} {
    for {set s 0} {$s < $segments} {incr s} {
        lappend order [expr {$k % 2 ? $segments - 1 - $s : $s}]
    }
}
set count [llength $order]
for {set p 0} {$p < $count} {incr p} { lappend place([lindex $order $p]) $p }

# Each segment runs from its bottom entry up, across, down and so on to a
# bottom exit (R1 is a strip's top head, R2 its bottom one). Even segments
# run left to right and odd ones right to left, so every exit sits beside
# the next segment's entry.
set joints {}
for {set s 0} {$s < $segments} {incr s} {
    set path [lsort -integer $place($s)]
    if {$s % 2} { set path [lreverse $path] }
    set entry($s) [lindex $path 0]
    set exit($s) [lindex $path end]
    for {set k 1} {$k < [llength $path]} {incr k} {
        lappend joints [list [expr {$k % 2 ? "R1" : "R2"}] [lindex $path [expr {$k - 1}]] [lindex $path $k]]
    }
    if {$s > 0} { lappend joints [list R2 $exit([expr {$s - 1}]) $entry($s)] }
}

# Neighbours are joined by a bar through their heads. A longer joint runs in
# the band above or below the strips, on a level one step further out than
# every joint that it encloses, so that no joint crosses another.
set levels 0
set joints [lmap joint $joints {
    lassign $joint end a b
    set level 0
    foreach other $joints {
        lassign $other end_other c d
        if {$end_other eq $end && min($c, $d) > min($a, $b) && max($c, $d) < max($a, $b)} { incr level }
    }
    set levels [expr {max($levels, $level + 1)}]
    list $end $a $b $level
}]

# left edges of the dummy and of strip p
set x0 0.0
proc strip_x {p} { return [expr {$::x0 + $::pitch * ($p + 1)}] }

# DROPS AND TRACKS
# Every net below the array has one Metal4 track. Pins reach it by Metal3
# drops, the switches' from below and the array's from above. The switches
# are drawn without the generator's vias and wired on Metal1.

# LEAD CAPACITOR
# It sits under the left end of the array among the taps' drops. The top
# plate (out) leaves upward through a TopVia1 stack, the bottom plate (inn)
# by a tab on the right.
device CL CL [expr {$x0 + 6.0}] 0
lassign $bbox(CL) - - cap_x2 cap_y2
lassign [pin CL C1] cx cy
set ys [expr {$cap_y2 + 2.0}]
rect metal6 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$ys + 1.0}]
stack 3 6 $cx $ys
drop out $cx $ys
lassign [pin CL C2] bx by
set xs [expr {$cap_x2 + 2.5}]
rect metal5 $bx [expr {$by - 0.5}] $xs [expr {$by + 0.5}]
stack 3 5 $xs $by
drop inn $xs $by
set section_top [expr {$ys + 1.0}]

# SWITCHES AND INVERTERS
# Right of the last tap. Each control's inverter stands beside the gates it
# drives, and the gain-1 switch takes out by its own Kelvin wire, out_sense.
set cursor [expr {[strip_x $exit(15)] + $pitch + 2.0}]
set pmos {}
set nmos {}
set index 6
foreach {control node} {tap4 n1 tap3 n2 tap2 n4 tap1 n8 tap0 out_sense} {
    set bit [string index $control end]
    lappend pmos MPI$index MPI ${control}_b $control vdd MPT$bit MPT $node ${control}_b inn
    lappend nmos MNI$index MNI ${control}_b $control vss MNT$bit MNT inn $control $node
    incr index -1
}
lappend pmos MPI1 MPI cal_b cal vdd MPC MPC vcm cal_b inn
lappend nmos MNI1 MNI cal_b cal vss MNC MNC inn cal vcm
lappend pmos MPI0 MPI follow_b follow vdd MPV MPV vcm follow_b inp MPS MPS sin follow inp
lappend nmos MNI0 MNI follow_b follow vss MNV MNV inp follow vcm MNS MNS inp follow_b sin
set section_top [expr {max($section_top, [row well vdd $pmos], [row guard vss $nmos])}]

# TRACKS
# The array's nets take the top tracks. n1, whose drop comes down at the far
# right over the switches, takes the highest, so that it runs beside no
# switch drop.
set nets {n1 n2 n4 n8 out_sense out vcm inn inp sin tap4 tap3 tap2 tap1 tap0
    tap4_b tap3_b tap2_b tap1_b tap0_b cal cal_b follow follow_b vdd vss}
set zone_top [expr {$section_top + 2.0 + $step * ([llength $nets] - 1)}]
set i 0
foreach net $nets {
    set track($net) [expr {$zone_top - $step * $i}]
    incr i
}

# ARRAY
set band [expr {1.0 + $step * ($levels - 1) + 1.2}]
set ring_y1 [expr {$zone_top + 2.5}]
set strip_y [expr {$ring_y1 + $band}]

# Dummies at both ends: each head goes to the guard ring, so every dummy is a
# resistor shorted on vss, which LVS drops.
device dummy_left RS $x0 $strip_y
for {set p 0} {$p < $count} {incr p} { device RS$p RS [strip_x $p] $strip_y }
device dummy_right RS [strip_x $count] $strip_y
set ring_x1 [expr {$x0 - 1.5}]
set ring_x2 [expr {[strip_x $count] + [width RS0] + 1.5}]
set ring_y2 [expr {$strip_y + [height RS0] + $band}]
guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach inst {dummy_left dummy_right} {
    lassign [pin $inst R1] x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ring_y2
    lassign [pin $inst R2] x y
    rect metal1 [expr {$x - 0.13}] $ring_y1 [expr {$x + 0.13}] $y
}
stack 1 3 $ring_x1 $ring_y1
drop vss $ring_x1 $ring_y1

# JOINTS
foreach joint $joints {
    lassign $joint end a b level
    lassign [pin RS$a $end] xa y
    lassign [pin RS$b $end] xb -
    set x_low [expr {min($xa, $xb)}]
    set x_high [expr {max($xa, $xb)}]
    if {abs($a - $b) == 1} {
        rect metal2 $x_low [expr {$y - 0.15}] $x_high [expr {$y + 0.15}]
        continue
    }
    set direction [expr {$end eq "R1" ? 1 : -1}]
    set yt [expr {$y + $direction * (1.0 + $step * $level)}]
    foreach x [list $xa $xb] {
        rect metal2 [expr {$x - 0.15}] [expr {min($y, $yt)}] [expr {$x + 0.15}] [expr {max($y, $yt)}]
    }
    rect metal2 [expr {$x_low - 0.15}] [expr {$yt - 0.15}] [expr {$x_high + 0.15}] [expr {$yt + 0.15}]
}

# KELVIN TAPS
# Each tap leaves its strip's head on Metal1, apart from the bar that carries
# the current, and drops to its own track. The foot and out are driven
# through the heads of the first entry and the last exit.
proc head_drop {position net {offset 0}} {
    lassign [pin RS$position R2] x y
    set x [expr {$x + $offset}]
    set y1 [expr {$y - 1.2}]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y
    stack 1 3 $x $y1
    drop $net $x $y1
}
foreach {net segment} {n1 0 n2 1 n4 3 n8 7} { head_drop $exit($segment) $net }
head_drop $exit(15) out -0.5
head_drop $exit(15) out_sense 0.5
head_drop $entry(0) vcm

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
foreach port {vdd vss out inn inp sin vcm tap4 tap3 tap2 tap1 tap0 cal follow} {
    box [grid $left($port)]um [grid $track($port)]um [grid $left($port)]um [grid $track($port)]um
    label $port c metal4
}

write_gds schwa_ladder [file join .. schwa_ladder.gds]
quit -noprompt
