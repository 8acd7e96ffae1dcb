# DEVICE TABLE
# group, model, w and l in um, read from the bias block's schematic
set table {
    MU   sg13_lv_nmos 2    10
    MC0  sg13_lv_nmos 2.22 1
    MC1  sg13_lv_nmos 1    1
    MF   sg13_lv_pmos 1    16
    MP1  sg13_lv_pmos 1    10
    MP2  sg13_lv_pmos 0.56 15
    MP3  sg13_lv_pmos 0.53 30
    MS   sg13_lv_pmos 0.5  0.13
    MSN  sg13_lv_nmos 0.5  0.13
    MIP  sg13_lv_pmos 0.15 4
    MIN  sg13_lv_nmos 0.15 4
    MB   sg13_lv_nmos 0.15 39
}
foreach {group model w l} $table {
    set size($group) [list $model $w $l]
}

source layout/procs.tcl
new_cell schwa_bias

# Every net has one Metal4 track below the cells, reached by Metal3 drops.

# COLUMN OF DEVICES SHARING GATE ROWS
# Neighbours overlap by one gate-contact row, so every gate in a column is one
# poly net, which the dummies at both ends tie to their drain bus. Drains go
# left on Metal2 to their bus. A source goes right to the ring, which is vss,
# or to a bus of its own right of the ring.
set clear 1.2
proc column {x items} {
    set ring_x [expr {$x + [width [lindex $items 0 0]] + $::clear}]
    foreach item $items {
        lassign $item inst drain source
        if {$source eq "dummy"} {
            tie $inst
            stub $inst D $drain [dict get $::bus $drain]
            lassign [pin $inst S] sx sy
            rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.5}] [expr {$sy + 0.1}]
            continue
        }
        stub $inst D $drain [dict get $::bus $drain]
        if {$source eq "vss"} {
            lassign [pin $inst S] sx sy
            rect metal2 $sx [expr {$sy - 0.1}] $ring_x [expr {$sy + 0.1}]
            via 1 $ring_x $sy
        } else {
            stub $inst S $source [dict get $::bus $source]
        }
    }
}

# Devices are stacked from y upward; the list holds instance, group, drain
# and source (or "dummy"). Returns the column's top and its wiring items.
proc place_column {x y list} {
    set items {}
    foreach {inst group drain source} $list {
        device $inst $group $x $y
        lappend items [list $inst $drain $source]
        set top [expr {$y + [height $inst]}]
        set y [expr {$top - 0.3}]
    }
    return [list $top $items]
}

set base 2.0
set cursor 0.0

# MIRROR
# Every 4/10 unit is two 2/10 halves. The column holds twelve halves and
# their mirror image, so each leg (the diode MD, the input leg MN0, MN1 and
# MN2) has its centroid at the column's centre, with a dummy at each end.
set half {MN0 MN0 MN0 MN0 MN2 MN0 MN0 MN1 MN0 MN0 MD MN0}
set drain_of [dict create MD mirror_gate MN0 input_drain MN1 reference_drain MN2 pcas]
set bus [dict create]
set x [expr {$cursor + 1.0}]
foreach net {pcas reference_drain input_drain mirror_gate} {
    dict set bus $net $x
    set x [expr {$x + 1.2}]
}
set column_x [expr {$x + $clear + 1.2}]
set list {mirror_dummya MU mirror_gate dummy}
set count [dict create]
foreach leg [concat $half [lreverse $half]] {
    dict incr count $leg
    lappend list ${leg}_[dict get $count $leg] MU [dict get $drain_of $leg] vss
}
lappend list mirror_dummyb MU mirror_gate dummy
lassign [place_column $column_x $base $list] top items
column $column_x $items
set x2 [expr {$column_x + [width mirror_dummya] + $clear}]
guard_ring [expr {$column_x - $clear}] [expr {$base - $clear}] $x2 [expr {$top + $clear}]
ring_drop vss [expr {$column_x - $clear}] [expr {$base - $clear}]
set cursor [expr {$x2 + 4.0}]

# CASCODES
# Nine MNC0 units of 2.22/1 and the two 1/1 halves of MNC1, placed
# symmetrically about the column's centre, with a dummy at each end.
set bus [dict create]
set x [expr {$cursor + 1.0}]
foreach net {pbias ibias cascode_gate} {
    dict set bus $net $x
    set x [expr {$x + 1.2}]
}
set column_x [expr {$x + $clear + 1.2}]
set list {cascode_dummya MC0 cascode_gate dummy}
set k 0
foreach leg {MNC0 MNC0 MNC0 MNC1 MNC0 MNC0 MNC0 MNC1 MNC0 MNC0 MNC0} {
    incr k
    if {$leg eq "MNC0"} {
        lappend list MNC0_$k MC0 ibias input_drain
    } else {
        lappend list MNC1_$k MC1 pbias reference_drain
    }
}
lappend list cascode_dummyb MC0 cascode_gate dummy
lassign [place_column $column_x $base $list] top items
set x2 [expr {$column_x + [width cascode_dummya] + $clear}]
dict set bus input_drain [expr {$x2 + 1.2}]
dict set bus reference_drain [expr {$x2 + 2.4}]
column $column_x $items
guard_ring [expr {$column_x - $clear}] [expr {$base - $clear}] $x2 [expr {$top + $clear}]
ring_drop vss [expr {$column_x - $clear}] [expr {$base - $clear}]
set cursor [expr {$x2 + 2.4 + 4.0}]

# PMOS LEGS, LEVEL SHIFT, SWITCHES AND INVERTERS
set row_x $cursor
set well_top [row well vdd {
    MF MF mirror_gate vss ibias
    MP1 MP1 pbias pbias vdd
    MP2 MP2 pcas pcas vdd
    MP3 MP3 cascode_gate pcas vdd
    MS1 MS pbias en_slow vdd
    MS2 MS pcas en_slow vdd
    MI1 MIP en_b en vdd
    MI3 MIP en_slow en_b vdd
}]

# NMOS CASCODE BIAS, SWITCH AND INVERTERS
# Above the PMOS row, shifted so that no drop of its own runs beside one of
# the PMOS row's.
set cursor [expr {$row_x + 5.0}]
set row_base [expr {$well_top + 4.0}]
row guard vss {
    MB MB cascode_gate cascode_gate vss
    MS3 MSN ibias en_b vss
    MI2 MIN en_b en vss
    MI4 MIN en_slow en_b vss
}

# TRACKS
select top cell
set zone [expr {[lindex [box values] 1] - 3.0}]
select clear
set nets [lsort -unique [lmap one $drops {lindex $one 0}]]
set i 0
foreach net $nets {
    set track($net) [expr {$zone - 1.5 * $i}]
    incr i
}

check_drops

foreach net $nets {
    set xs [lmap one $drops {expr {[lindex $one 0] eq $net ? [lindex $one 1] : [continue]}}]
    set left($net) [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect metal4 [expr {$left($net) - 0.25}] [expr {$track($net) - 0.18}] [expr {$right + 0.25}] [expr {$track($net) + 0.18}]
}
foreach one $drops {
    lassign $one net x y
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
    via 3 $x $track($net)
}

# PORTS
foreach port {vdd vss ibias en pbias pcas} {
    box [grid $left($port)]um [grid $track($port)]um [grid $left($port)]um [grid $track($port)]um
    label $port c metal4
}

write_gds schwa_bias [file join .. schwa_bias.gds]
quit -noprompt
