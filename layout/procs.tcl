# GEOMETRY
proc grid {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# one via between metal n and n+1, with landing pads on both
proc via {n x y} {
    if {$n == 5} {
        pad metal5 $x $y 0.5
        pad metal6 $x $y 1.0
        pad via5 $x $y 0.31
    } elseif {$n == 6} {
        pad metal6 $x $y 1.0
        pad metal7 $x $y 1.0
        pad via6 $x $y 0.95
    } else {
        pad metal$n $x $y 0.25
        pad metal[expr {$n + 1}] $x $y 0.25
        pad via$n $x $y 0.13
    }
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# DEVICES
# A device is placed by its lower-left corner, with its size from the global
# array size (model, w, l, ...). The kit's generator draws each size once and
# later copies reuse that cell.
set rhigh_boxes {}
proc device {inst group x y {params {}}} {
    global size cellof bbox
    lassign $size($group) model w l
    if {$model in {rhigh rppd}} {
        set params [concat [list w $w l $l bar 0 guard 0] $params]
    } elseif {$w < 0.5 && $model ne "cap_cmim"} {
        # The generator's vias and bottom gate contact on a minimum device
        # break Metal1 and Via1 rules, so such devices are wired on Metal1.
        set params [concat [list w $w l $l viasrc 0 viadrn 0 viagate 0 botc 0] $params]
    } else {
        set params [concat [list w $w l $l] $params]
    }
    set key "$model $params"
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {[info exists cellof($key)]} {
        getcell $cellof($key)
        identify $inst
    } else {
        magic::gencell sg13g2::$model $inst {*}$params
        set cellof($key) [instance list celldef $inst]
    }
    select cell $inst
    set bbox($inst) [box values]
    set ::bare($inst) [expr {[lsearch -exact $params viasrc] >= 0}]
    select clear
    if {$model eq "rhigh"} { lappend ::rhigh_boxes {*}$bbox($inst) }
    return $bbox($inst)
}

proc width {inst} { lassign $::bbox($inst) x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc height {inst} { lassign $::bbox($inst) x1 y1 x2 y2; return [expr {$y2 - $y1}] }

proc pin {inst term} {
    findlabel $inst/$term
    lassign [box values] x y
    return [list $x $y]
}

# RINGS
# The box is the ring's centre line; the kit's procedures draw the ties.
proc guard_ring {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sg13g2::subconn_guard_draw
}

proc well_ring {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sg13g2::nwell_draw
}

# WIRING
# A pad reaches its drop by a stub sideways and a gate by a strap up from its
# top contact. Devices drawn without the generator's vias, and short ones,
# whose generated Metal2 pads would sit closer than M2.b allows, are wired on
# Metal1; the rest on Metal2.
proc on_metal1 {inst} { return [expr {$::bare($inst) || [height $inst] < 1.2}] }

proc stub {inst term net xr} {
    lassign [pin $inst $term] x y
    if {[on_metal1 $inst]} {
        set reach [expr {$xr < $x ? 0.13 : -0.13}]
        rect metal1 [expr {min($x + $reach, $xr)}] [expr {$y - 0.08}] [expr {max($x + $reach, $xr)}] [expr {$y + 0.08}]
        via 1 $xr $y
    } else {
        rect metal2 [expr {min($x, $xr)}] [expr {$y - 0.1}] [expr {max($x, $xr)}] [expr {$y + 0.1}]
    }
    via 2 $xr $y
    drop $net $xr $y
}

proc gate {inst net} {
    lassign [pin $inst G] x y
    set lift [expr {$y + 0.75}]
    if {[on_metal1 $inst]} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $lift
        via 1 $x $lift
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $lift
    }
    via 2 $x $lift
    drop $net $x $lift
}

# drain drop on the left, gate drop at the middle, source drop on the right
proc wire {inst d g s} {
    lassign $::bbox($inst) x1 y1 x2 y2
    stub $inst D $d [expr {$x1 - 1.0}]
    gate $inst $g
    stub $inst S $s [expr {$x2 + 1.0}]
}

# Metal1 straps that tie a dummy's gate rows to its drain and source
proc tie {inst} {
    lassign [pin $inst D] dx dy
    lassign [pin $inst S] sx sy
    lassign [pin $inst G] gx gy
    rect metal1 [expr {$dx - 0.15}] [expr {$dy - 0.1}] [expr {$dx + 0.45}] [expr {$gy + 0.105}]
    rect metal1 [expr {$sx - 0.45}] [expr {$sy - 0.1}] [expr {$sx + 0.15}] [expr {$gy + 0.105}]
}

proc ring_drop {net x y} {
    stack 1 3 $x $y
    drop $net $x $y
}

# SINGLE-DEVICE ROWS
# Devices drawn without the generator's vias stand in one row inside a ring,
# each wired by wire, with the ring's drop at its lower left corner. The row
# starts at the global cursor, which then moves past the ring by space.
set row_gap 3.2
set row_margin 2.4
set row_base 2.0
proc row {kind net items {space 4.0}} {
    global cursor row_gap row_margin row_base
    set x [expr {$cursor + $row_margin}]
    set top $row_base
    foreach {inst group d g s} $items {
        device $inst $group $x $row_base {botc 0 viasrc 0 viadrn 0 viagate 0}
        wire $inst $d $g $s
        lassign $::bbox($inst) x1 y1 x2 y2
        set x [expr {$x2 + $row_gap}]
        set top [expr {max($top, $y2)}]
    }
    set x2 [expr {$x - $row_gap + $row_margin}]
    set y2 [expr {$top + 2.0}]
    if {$kind eq "well"} {
        well_ring $cursor [expr {$row_base - 2.0}] $x2 $y2
    } else {
        guard_ring $cursor [expr {$row_base - 2.0}] $x2 $y2
    }
    ring_drop $net $cursor [expr {$row_base - 2.0}]
    set cursor [expr {$x2 + $space}]
    return $y2
}

# GDS AND RESISTOR IMPLANTS
# Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD, so
# they are added to the GDS with the extents of the kit's own resistor cells.
proc write_gds {cell target} {
    select top cell
    writeall force
    gds write ${cell}_drawn
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
corners = [float(value) for value in sys.argv[2].split()]
marked = db.Region([db.Box(*(round(value * 1000) for value in corners[k:k + 4])) for k in range(0, len(corners), 4)])
heads = bodies.sized(180, 610)
top.shapes(layout.layer(7, 0)).insert(heads.interacting(marked).merged())
top.shapes(layout.layer(111, 0)).insert((heads + bodies.sized(200, 0)).merged())
layout.write(sys.argv[3])
} ${cell}_drawn.gds $::rhigh_boxes $target 2>@stderr
}

# CELL
# Each cell is drawn in a folder of its own under build/layout, cleared of
# the last run's views.
proc new_cell {cell} {
    drc off
    set build [file join [pwd] build layout $cell]
    file mkdir $build
    cd $build
    foreach old [glob -nocomplain *.mag *.ext] { file delete $old }
    cellname create $cell
    load $cell
}

# DROPS
# A drop is a Metal3 pad at a pin, from which a Metal3 run goes to its net's
# track. Runs of different nets must keep 0.8 um apart wherever they
# overlap, and a crowded pair stops the script, which leaves no GDS.
set drops {}
proc drop {net x y} {
    lappend ::drops [list $net [grid $x] [grid $y]]
    pad metal3 $x $y 0.25
}

proc check_drops {} {
    global drops track
    set crowded {}
    foreach a $drops {
        lassign $a net_a x_a y_a
        foreach b $drops {
            lassign $b net_b x_b y_b
            if {$net_a eq $net_b || abs($x_a - $x_b) >= 0.8} { continue }
            set high [expr {min(max($y_a, $track($net_a)), max($y_b, $track($net_b))) + 0.6}]
            set low [expr {max(min($y_a, $track($net_a)), min($y_b, $track($net_b)))}]
            if {$low < $high} { lappend crowded "$net_a/$net_b at $x_a" }
        }
    }
    if {[llength $crowded]} {
        puts stderr "drops of different nets too close: [lsort -unique $crowded]"
        quit -noprompt
    }
}
