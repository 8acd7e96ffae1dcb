source layout/procs.tcl
set root [pwd]
set flow [file join $root build flow run results ihp-sg13g2 schwa_cal base]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# SUBCELLS
# Read as they are, so that the layers Magic can't write survive. The logic's
# kit cells are already in memory from the kit's library, which holds the en
# buffer.
gds readonly true
gds rescale false
foreach block {schwa_core schwa_ladder schwa_bias schwa_comparator} {
    gds read [file join $root build layout $block.gds]
}
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds noduplicates true
gds read [file join $flow 6_final.gds]
new_cell schwa_pga

# PLACEMENT
# A cell is placed by the lower left corner of its box, turned a quarter
# clockwise if asked, and at maps a point of its own drawing to the macro.
proc extent {cell} {
    load $cell
    select top cell
    set box [box values]
    load schwa_pga
    return $box
}

proc place {cell inst x y {turned 0}} {
    lassign [extent $cell] x1 y1 x2 y2
    if {$turned} {
        set ::origin($inst) [list [expr {$x - $y1}] [expr {$y + $x2}] 1]
        getcell $cell 90 child 0 0 parent {*}[lrange $::origin($inst) 0 1]
    } else {
        set ::origin($inst) [list [expr {$x - $x1}] [expr {$y - $y1}] 0]
        getcell $cell child 0 0 parent {*}[lrange $::origin($inst) 0 1]
    }
    identify $inst
    select cell $inst
    set box [box values]
    select clear
    return $box
}

proc at {inst x y} {
    lassign $::origin($inst) ox oy turned
    if {$turned} { return [list [expr {$ox + $y}] [expr {$oy - $x}]] }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# A port's track is found by its label; findlabel leaves the box where it
# was when the label is missing, so the box starts at the origin, where no
# label lies. on gives the point of the track at a place along it in the
# cell's own x, and across the point where a run at height y meets a turned
# cell's track.
proc label_at {inst label} {
    box 0um 0um 0um 0um
    findlabel $inst/$label
    lassign [box values] x y
    if {$x == 0 && $y == 0} {
        puts stderr "no label $label in $inst"
        quit -noprompt
    }
    return [list $x $y]
}

proc on {inst label along} {
    lassign [label_at $inst $label] x y
    lassign [at $inst $along 0] ax ay
    if {[lindex $::origin($inst) 2]} { return [list $x $ay] }
    return [list $ax $y]
}

proc across {inst label y} {
    return [list [lindex [label_at $inst $label] 0] $y]
}

# STRAPS
proc hwire {layer y x1 x2 {half 0.25}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A strap runs on Metal5 along x and on Metal4 along y through its points,
# with a via at each of them.
proc strap {points} {
    lassign [lindex $points 0] x0 y0
    via 4 $x0 $y0
    foreach point [lrange $points 1 end] {
        lassign $point x y
        if {$y == $y0} { hwire metal5 $y $x0 $x } else { vwire metal4 $x $y0 $y }
        via 4 $x $y
        lassign $point x0 y0
    }
}

# from a riser in the column gap to the logic's pin, on Metal3 as wide as the pin
proc to_pin {net x y} {
    lassign $::logic_pin($net) px py
    vwire metal4 $x $y $py
    via 3 $x $py
    hwire metal3 $py $x $px 0.1
}

proc name {net layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# FLOORPLAN
# One row inside the supply rings: the ladder, the core, the bias turned so
# that its tracks face the core, a column gap for the logic's straps, and the
# logic in its own guard ring with the comparator above it.
set inside 7.0
set ladder [place schwa_ladder xladder $inside $inside]
set core [place schwa_core xcore [expr {[lindex $ladder 2] + 2.0}] $inside]
set bias [place schwa_bias xbias [expr {[lindex $core 2] + 2.0}] $inside 1]
set gap [lindex $bias 2]
set logic_x [expr {$gap + 18.9}]
set logic_y 10.5
lassign [extent schwa_cal] x1 y1
place schwa_cal xlogic [expr {$logic_x + $x1}] [expr {$logic_y + $y1}]
lassign [extent schwa_comparator] x1 y1 x2 y2
place schwa_comparator xcomp [expr {$logic_x + 70 - ($x2 - $x1) / 2}] [expr {$logic_y + 144.0}]
place sg13g2_buf_1 xenbuf [expr {$gap + 2.0}] 6.3
set width [expr {$logic_x + 149.0}]
set height [expr {[lindex $ladder 3] + 7.0}]

# LOGIC PINS
# from the flow's DEF, trim[5] as t5
set file [open [file join $flow 6_final.def]]
set def [read $file]
close $file
regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu
foreach {- pin x y} [regexp -all -inline {\n\s*-\s+(\S+)\s+\+\s+NET\s[^;]*?PLACED\s+\(\s*(-?\d+)\s+(-?\d+)} $def] {
    set net [string map {trim t \[ {} \] {}} $pin]
    set logic_pin($net) [at xlogic [expr {$x / double($dbu)}] [expr {$y / double($dbu)}]]
}
foreach net {en dec t5 t4 t3 t2 t1 t0 tap4 tap3 tap2 tap1 tap0 follow cal strobe clk gain2 gain1 gain0 done} {
    if {![info exists logic_pin($net)]} {
        puts stderr "no pin $net in the logic's DEF"
        quit -noprompt
    }
}

# COLUMN GAP
# Each net that reaches the logic or the comparator rises on Metal4 at its
# own place in the gap between the bias and the logic.
set k 0
foreach net {en vcm out en_buf t5 t4 t3 t2 t1 t0 follow cal tap0 tap1 tap2 tap3 tap4 dec strobe} {
    set column($net) [expr {$gap + 1.5 + 0.8 * $k}]
    incr k
}

# LADDER AND CORE
# inp, inn, out and vcm leave the ladder's tracks at its right end and climb
# on Metal4 just inside the core's box, left of its first track. out and vcm
# go on along the core's lower edge to the comparator.
set x [expr {[lindex $core 0] + 2.0}]
foreach net {vcm inp inn out} {
    set riser($net) $x
    set x [expr {$x + 1.0}]
}
foreach {net along core_along} {inp 180.8 133.4 inn 168.7 208.25} {
    set from [on xladder $net $along]
    set to [on xcore $net $core_along]
    strap [list $from [list $riser($net) [lindex $from 1]] [list $riser($net) [lindex $to 1]] $to]
    name $net metal4 $riser($net) [expr {([lindex $from 1] + [lindex $to 1]) / 2}]
}
foreach {net along core_along comparator_label} {vcm 179.6 540.0 inn out 40.0 83.4 inp} {
    set from [on xladder $net $along]
    set to [on xcore $net $core_along]
    set end [on xcomp $comparator_label -11.5]
    strap [list $from [list $riser($net) [lindex $from 1]] [list $riser($net) [lindex $to 1]] $to \
        [list $column($net) [lindex $to 1]] [list $column($net) [lindex $end 1]] $end]
}

# TRIM, BIAS AND EN_BUF
# The trim bits and follow leave the core's tracks at their right ends, and
# pbias and pcas run across to the bias block's tracks. en_buf runs between
# the t0 and follow runs.
foreach {net along} {t5 723.75 t4 727.8 t3 695.25 t2 699.3 t1 703.4 t0 707.5 follow 711.5} {
    set from [on xcore [string map {follow search} $net] $along]
    strap [list $from [list $column($net) [lindex $from 1]]]
    to_pin $net $column($net) [lindex $from 1]
    name $net metal5 [expr {[lindex $core 2] + 1.0}] [lindex $from 1]
}
foreach {net along} {pbias 599.2 pcas 609.7} {
    set from [on xcore $net $along]
    strap [list $from [across xbias $net [lindex $from 1]]]
    name $net metal5 [expr {[lindex $core 2] + 1.0}] [lindex $from 1]
}

# EN BUFFER
# The kit's buffer stands at the foot of the column gap; its rails carry its
# own well and substrate ties. Its pins take a bare via, because a pad would
# reach the cell's other Metal1.
lassign [at xenbuf 0.4825 2.095] ax ay
lassign [at xenbuf 1.45 2.6] xx xy
foreach {x y} [list $ax $ay $xx $xy] {
    pad via1 $x $y 0.13
    pad metal2 $x $y 0.25
    via 2 $x $y
}
hwire metal3 $ay $ax $column(en) 0.15
via 3 $column(en) $ay
vwire metal4 $column(en) 0 $ay
to_pin en $column(en) $ay
hwire metal3 $xy $xx $column(en_buf) 0.15
via 3 $column(en_buf) $xy
set run 37.25
vwire metal4 $column(en_buf) $xy $run
strap [list [list $column(en_buf) $run] [across xbias en $run]]
name en_buf metal4 $column(en_buf) [expr {($xy + $run) / 2}]

# COMPARATOR
foreach {net label along} {dec q -44.2 strobe clk -48.9} {
    set to [on xcomp $label $along]
    strap [list [list $column($net) [lindex $to 1]] $to]
    to_pin $net $column($net) [lindex $to 1]
    name $net metal4 $column($net) [expr {[lindex $to 1] - 2.0}]
}

# LADDER BUS
# tap4 to tap0, cal and follow cross the core on TopMetal2, which no block
# uses, and drop to the ladder's tracks on TopMetal1, because a Metal5 drop
# would cross the out run.
set i 0
foreach net {tap4 tap3 tap2 tap1 tap0 cal follow} {
    set y [expr {$height - 10.5 - 4.0 * $i}]
    lassign [on xladder $net [expr {100.0 + 5.0 * $i}]] x ty
    if {$net ne "follow"} { to_pin $net $column($net) $y }
    vwire metal4 $column($net) [lindex $logic_pin($net) 1] $y
    stack 4 7 $column($net) $y
    hwire metal7 $y $column($net) $x 1.0
    via 6 $x $y
    vwire metal6 $x $y $ty 1.0
    stack 4 6 $x $ty
    if {$net ne "follow"} { name $net metal4 $column($net) [expr {$y - 2.0}] }
    incr i
}

# SUPPLY RINGS
# vss outside and vdd inside, TopMetal2 along x and TopMetal1 along y
proc ring {inset} {
    global width height
    set x1 $inset
    set y1 $inset
    set x2 [expr {$width - $inset}]
    set y2 [expr {$height - $inset}]
    rect metal7 $x1 $y1 $x2 [expr {$y1 + 2.0}]
    rect metal7 $x1 [expr {$y2 - 2.0}] $x2 $y2
    rect metal6 $x1 $y1 [expr {$x1 + 2.0}] $y2
    rect metal6 [expr {$x2 - 2.0}] $y1 $x2 $y2
    foreach x [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]] {
        foreach y [list [expr {$y1 + 1.0}] [expr {$y2 - 1.0}]] { via 6 $x $y }
    }
}
ring 0
ring 4
set rail(vss,low) 1.0
set rail(vdd,low) 5.0
set rail(vdd,high) [expr {$height - 5.0}]
set rail(vss,high) [expr {$height - 1.0}]

# BLOCK SUPPLIES
# The ladder's drop to the lower rails on Metal5, the bias block's and the
# comparator's rise to the upper rails on Metal5, and the core's rise on
# TopMetal1, because out runs along its tracks.
foreach {inst net along side} {
    xladder vss 45.0 low  xladder vdd 55.0 low
    xbias vss 10.0 high  xbias vdd 45.0 high
    xcomp vss 40.0 high  xcomp vdd 45.0 high
} {
    lassign [on $inst $net $along] x y
    via 4 $x $y
    vwire metal5 $x $y $rail($net,$side) 0.25
    stack 5 7 $x $rail($net,$side)
}
foreach {net along} {vdd 580.0 vss 585.0} {
    lassign [on xcore $net $along] x y
    stack 4 6 $x $y
    vwire metal6 $x $y $rail($net,high) 1.0
    via 6 $x $rail($net,high)
}

# The logic's power stripes reach down to the lower rails on TopMetal1, and
# each vss one ties the guard ring on its way.
guard_ring [expr {$logic_x - 1.5}] [expr {$logic_y - 1.5}] [expr {$logic_x + 141.5}] [expr {$logic_y + 141.5}]
foreach {net left right} {vss 32.66 34.86 vdd 70.46 72.66 vss 108.26 110.46} {
    set x [expr {$logic_x + ($left + $right) / 2}]
    rect metal6 [expr {$logic_x + $left}] [expr {$rail($net,low) - 1.0}] [expr {$logic_x + $right}] [expr {$logic_y + 8.0}]
    via 6 $x $rail($net,low)
    if {$net eq "vss"} { stack 1 6 $x [expr {$logic_y - 1.5}] }
}

# The buffer's vss rail drops on Metal1, its vdd rail goes round on Metal2.
lassign [at xenbuf 1.0 0.0] x y
rect metal1 [expr {$x - 0.25}] [expr {$rail(vss,low) - 0.25}] [expr {$x + 0.25}] $y
stack 1 7 $x $rail(vss,low)
lassign [at xenbuf 1.92 3.56] x1 y1
lassign [at xenbuf 2.97 4.0] x2 y2
rect metal1 $x1 $y1 $x2 $y2
set x [expr {$x2 - 0.25}]
via 1 $x [expr {($y1 + $y2) / 2}]
vwire metal2 $x [expr {($y1 + $y2) / 2}] $rail(vdd,low)
stack 2 7 $x $rail(vdd,low)

# PORTS
# Every port on metal at the macro's edge, in the schematic's order
proc port_at {net index layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make $index
    if {$net in {vdd vss}} {
        port use [expr {$net eq "vdd" ? "power" : "ground"}]
        port class inout
    } elseif {$net in {out done}} {
        port class output
    } else {
        port class input
    }
}

set middle [expr {$height / 2}]
rect metal7 0 [expr {$middle + 10.0}] 6.0 [expr {$middle + 12.0}]
via 6 5.0 [expr {$middle + 11.0}]
port_at vdd 1 metal7 0 [expr {$middle + 10.0}] 2.0 [expr {$middle + 12.0}]
port_at vss 2 metal6 0 [expr {$middle - 5.0}] 2.0 [expr {$middle + 5.0}]

lassign [on xladder sin 150.0] x y
via 4 $x $y
vwire metal5 $x 0 $y 0.25
port_at sin 3 metal5 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 2.0

foreach {net index along} {vcm 4 3.6 out 11 40.0} {
    lassign [on xladder $net $along] x y
    via 4 $x $y
    hwire metal5 $y 0 $x
    port_at $net $index metal5 0 [expr {$y - 0.25}] 2.0 [expr {$y + 0.25}]
}

lassign [on xbias ibias 30.0] x y
via 4 $x $y
vwire metal5 $x $y $height 0.25
port_at ibias 5 metal5 [expr {$x - 0.25}] [expr {$height - 2.0}] [expr {$x + 0.25}] $height

port_at en 6 metal4 [expr {$column(en) - 0.15}] 0 [expr {$column(en) + 0.15}] 2.0

foreach {net index} {clk 7 gain2 8 gain1 9 gain0 10 done 12} {
    lassign $logic_pin($net) x y
    hwire metal3 $y $x $width 0.1
    port_at $net $index metal3 [expr {$width - 2.0}] [expr {$y - 0.1}] $width [expr {$y + 0.1}]
}

# OUTPUT
select top cell
gds write [file join .. schwa_pga.gds]
lef write [file join .. schwa_pga.lef] -hide
puts [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox()
cells = sum(layout.cell(index).dbbox().area() for index in top.each_child_cell() if layout.cell(index).name.startswith("schwa_"))
print(f"schwa_pga: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, {box.area() / cells:.3f} times its cells' {cells:.0f} um2")
} [file join .. schwa_pga.gds] 2>@stderr]
quit -noprompt
