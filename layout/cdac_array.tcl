# ============================================================================
# cdac_array.tcl    Capacitor array: MIM units, dummy ring, bank wiring
# ============================================================================

# Coordinates are in um from the centre unit, x east and y north. Row 0 of
# the placement is the north row, next to the comparator.

units internal
snap internal
box 0 0 1um 1um
set unit [lindex [box values] 2]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# unit: plate and tab from the unit centre, vias on the tab
set pitch_x         2.6
set pitch_y         3.0
set plate           0.64
set tab_bottom      -1.13
set mim             0.5
set mim_contact     0.3
set via2_y          -0.76
set via3_y          -0.97

# bank tracks and their shields
set track_half      0.14
set track_slots     {0.0 -0.42 0.42}
set shield_top      -1.09
set shield_bottom   -2.8
set shield_via      -1.79
set shield_gap      0.7
set shield_under    0.56
set collector_gap   2.0
set collector_width 0.6
set collector_pitch 1.0

# top plate
set spine_half      0.2
set bar_y           {1.0 2.0}
set met4_space      0.3
set series_space    0.6

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# One character per unit: a digit k for bank bk, p and n for the halves of
# 32r, d for a dummy. 0 and t are the lower halves of the series pairs, whose
# top plate is the middle node; m and M are the upper halves, whose bottom
# plate is that node and which link to the lower half beside them.
set placement {
    ddd99999998776567789999999ddd
    d999999999877656778999999999d
    d999999999877656778999999999d
    99999988888776567788888999999
    99999988888776567788888999999
    99999988888p76567788888999999
    99999988887n74547n78888999999
    99999988887p64546p78888999999
    99999988887n63236n78888999999
    99999988887p0m1Mtp78888999999
    99999988887n63236n78888999999
    99999988887p64546p78888999999
    99999988887n74547n78888999999
    99999988888776567p88888999999
    99999988888776567788888999999
    99999988888776567788888999999
    d999999999877656778999999999d
    d999999999877656778999999999d
    ddd99999998776567789999999ddd
}

# bottom-plate nets, in port order along the south side
set banks {9 b9 8 b8 7 b7 6 b6 5 b5 p brp n brn 4 b4 3 b3 2 b2 1 b1 0 b0 t bt}
array set bank $banks

# upper half: the character of its lower half and the column step to it
array set upper {m {0 -1} M {t 1}}

set rows [llength $placement]
set columns [string length [lindex $placement 0]]
foreach line $placement {
    if {[string length $line] != $columns} {
        error "placement row $line is not $columns units long"
    }
}
set centre_row [expr {$rows / 2}]
set centre_column [expr {$columns / 2}]

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
proc coord {v} {
    global unit
    return [expr {round($v * $unit)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [coord [expr {min($x1, $x2)}]] [coord [expr {min($y1, $y2)}]] \
        [coord [expr {max($x1, $x2)}]] [coord [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc x_of {column} {
    global pitch_x centre_column
    return [expr {($column - $centre_column) * $pitch_x}]
}

proc y_of {row} {
    global pitch_y centre_row
    return [expr {($centre_row - $row) * $pitch_y}]
}

# character at (row, column); the ring outside the placement is all dummies
proc kind {row column} {
    global placement rows columns
    if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
        return d
    }
    return [string index [lindex $placement $row] $column]
}

# every unit alike: met3 plate with its south tab, 1 x 1 um mimcap, contact, met4 pad
proc unit {x y} {
    global plate tab_bottom mim mim_contact
    rect m3 [expr {$x - $plate}] [expr {$y + $tab_bottom}] [expr {$x + $plate}] [expr {$y + $plate}]
    square m4 $x $y $mim
    square mimcap $x $y $mim
    square mimcc $x $y $mim_contact
}

# via3 on the tab, met3 plate up to met4
proc tie {x y} {
    global via3_y
    square m4 $x [expr {$y + $via3_y}] 0.165
    square via3 $x [expr {$y + $via3_y}] 0.16
}

# dummy: via3 joined to the unit's own pad
proc dummy {x y} {
    global via3_y mim
    tie $x $y
    rect m4 [expr {$x - 0.165}] [expr {$y + $via3_y}] [expr {$x + 0.165}] [expr {$y - $mim}]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
load cdac_array
units internal
snap internal

# every unit of the grid and the ring; a dummy's plate is tied to its own pad
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [x_of $column]
        set y [y_of $row]
        set character [kind $row $column]
        unit $x $y
        if {$character eq "d"} {
            dummy $x $y
        } elseif {[info exists upper($character)]} {
            tie $x $y
        }
    }
}

# Tracks: one met1 slot per bank in each column, from the bank's first unit
# down to its collector. Every unit drops to its track through a via2 on
# via1 stack in its tab.
proc drop {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via1 $x $y 0.13
    square via2 $x $y 0.14
}

set collector_top [expr {[y_of $rows] - $mim - $collector_gap}]
set port_index 0
foreach {character net} $banks {
    set collector_y($net) [expr {$collector_top - $collector_width / 2.0 - $port_index * $collector_pitch}]
    incr port_index
}

for {set column 0} {$column < $columns} {incr column} {
    set x [x_of $column]
    set slots {}
    array unset track_top
    for {set row 0} {$row < $rows} {incr row} {
        set character [kind $row $column]
        if {![info exists bank($character)]} continue
        set net $bank($character)
        set slot [lsearch $slots $net]
        if {$slot < 0} {
            if {[llength $slots] == [llength $track_slots]} {
                error "column $column holds more banks than it has tracks"
            }
            set slot [llength $slots]
            lappend slots $net
            set track_top($net) [expr {[y_of $row] + $via2_y + 0.185}]
        }
        set via_x($row) [expr {$x + [lindex $track_slots $slot]}]
    }
    foreach net $slots {
        set track_x [expr {$x + [lindex $track_slots [lsearch $slots $net]]}]
        rect m1 [expr {$track_x - $track_half}] $track_top($net) \
            [expr {$track_x + $track_half}] [expr {$collector_y($net) - 0.185}]
        drop $track_x $collector_y($net)
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {[info exists bank([kind $row $column])]} {
            drop $via_x($row) [expr {[y_of $row] + $via2_y}]
        }
    }
}

# Wherever the met3 plates do not cover the tracks, a met2 sheet on vssa
# does: across the array between rows, and in the gaps between columns. The
# plates cannot be drawn there (capm.11), and a track seen by the top plate
# adds to its bank's weight. Each sheet reaches the ring at both ends.
for {set row -1} {$row < $rows} {incr row} {
    set y [y_of $row]
    rect m2 [expr {[x_of -1] - 0.3}] [expr {$y + $shield_bottom}] \
        [expr {[x_of $columns] + 0.3}] [expr {$y + $shield_top}]
    foreach column [list -1 $columns] {
        square via2 [x_of $column] [expr {$y + $shield_via}] 0.14
    }
    if {$row < 0} continue
    for {set gap -1} {$gap < $columns} {incr gap} {
        rect m2 [expr {[x_of $gap] + $shield_gap}] [expr {$y + $shield_top}] \
            [expr {[x_of [expr {$gap + 1}]] - $shield_gap}] [expr {$y + $pitch_y + $shield_top}]
    }
}

# collectors, each labelled at its own column gap along the south side
set west [expr {[x_of 0] - $plate}]
set east [expr {[x_of [expr {$columns - 1}]] + $plate}]
set middle_port [expr {[llength $banks] / 4}]
set port_index 0
foreach {character net} $banks {
    set y $collector_y($net)
    set half [expr {$collector_width / 2.0}]
    rect m3 $west [expr {$y - $half}] $east [expr {$y + $half}]
    set x [expr {[x_of [expr {$centre_column + 2 * ($port_index - $middle_port)}]] + $pitch_x / 2.0}]
    label_on $net m3 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    incr port_index
}

# ----------------------------------------------------------------------------
# Top plate
# ----------------------------------------------------------------------------
# Row strips join the pads of every unit on top. Next to a unit that is not
# on top the strip stops short of that unit's pad: one met4 space from a
# dummy, and further from the middle node of a series pair, whose coupling to
# the top plate adds to the 1 LSB weight.
proc clearance {character} {
    global bank upper met4_space series_space
    if {[info exists upper($character)]} {
        return 0
    }
    if {$character in {0 t}} {
        return $series_space
    }
    if {[info exists bank($character)]} {
        return 0
    }
    return $met4_space
}

for {set row 0} {$row < $rows} {incr row} {
    set y [y_of $row]
    for {set column -1} {$column < $columns} {incr column} {
        set left [clearance [kind $row $column]]
        set right [clearance [kind $row [expr {$column + 1}]]]
        if {$left > 0 && $right > 0} continue
        set x1 [expr {[x_of $column] + $mim + $left}]
        set x2 [expr {[x_of [expr {$column + 1}]] - $mim - $right}]
        rect m4 $x1 [expr {$y - $mim}] $x2 [expr {$y + $mim}]
    }
}

# Series pairs: via3 on the upper half's tab, met4 link to the lower half's
# pad. The middle node's coupling to the top plate adds to the 1 LSB weight
# and carries that of its neighbours there too, so the top plate keeps away
# from the lower half's pad.
set breaks {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set character [kind $row $column]
        if {![info exists upper($character)]} continue
        lassign $upper($character) lower_half step
        set lower_column [expr {$column + $step}]
        if {[kind $row $lower_column] ne $lower_half} {
            error "upper half at row $row column $column has no lower half beside it"
        }
        set x [x_of $column]
        set lower [x_of $lower_column]
        set y [y_of $row]
        set link_bottom [expr {$y + $via3_y - 0.165}]
        set link_top [expr {$y + $via3_y + 0.165}]
        rect m4 [expr {$lower - 0.165}] $link_bottom [expr {$lower + 0.165}] [expr {$y - $mim}]
        rect m4 [expr {min($x, $lower) - 0.165}] $link_bottom [expr {max($x, $lower) + 0.165}] $link_top

        # The column's tracks pass under this plate, which is the middle
        # node and would carry them to the top plate: the vssa sheet closes
        # under it.
        rect m2 [expr {$x - $shield_under}] [expr {$y + $shield_top}] \
            [expr {$x + $shield_under}] [expr {$y + $pitch_y + $shield_bottom}]

        # no spine within a met4 space of the lower half's pad and link
        foreach gap [list [expr {$lower_column - 1}] $lower_column] {
            lappend breaks $gap [expr {$link_bottom - $met4_space}] [expr {$y + $mim + $met4_space}]
        }
    }
}

# Spines run in every gap between columns, so that every unit has the same
# met4 beside it, from the south ring row to the bar north of the ring.
set north [y_of -1]
set south [y_of $rows]
set bar_bottom [expr {$north + [lindex $bar_y 0]}]
set bar_top [expr {$north + [lindex $bar_y 1]}]
for {set gap -1} {$gap < $columns} {incr gap} {
    set x [expr {[x_of $gap] + $pitch_x / 2.0}]
    set pieces [list $south $bar_top]
    foreach {column y1 y2} $breaks {
        if {$column == $gap} {
            set pieces [list $south $y1 $y2 $bar_top]
        }
    }
    foreach {y1 y2} $pieces {
        rect m4 [expr {$x - $spine_half}] $y1 [expr {$x + $spine_half}] $y2
    }
}
set bar_west [expr {[x_of -1] + $pitch_x / 2.0 - $spine_half}]
set bar_east [expr {[x_of [expr {$columns - 1}]] + $pitch_x / 2.0 + $spine_half}]
rect m4 $bar_west $bar_bottom $bar_east $bar_top
label_on top m4 -0.5 $bar_bottom 0.5 $bar_top

# ----------------------------------------------------------------------------
# Ground ring
# ----------------------------------------------------------------------------
# The ring's plates are joined into one met3 ring, and each spare inside the
# grid is joined to the ring beside it. Joins stay within a plate's band, which
# keeps them 1.34 um from every other mimcap (capm.11).
proc join_across {row column} {
    global plate tab_bottom
    set y [y_of $row]
    rect m3 [expr {[x_of $column] + $plate}] [expr {$y + $tab_bottom}] \
        [expr {[x_of [expr {$column + 1}]] - $plate}] [expr {$y + $plate}]
}

proc join_down {row column} {
    global plate tab_bottom
    set x [x_of $column]
    rect m3 [expr {$x - $plate}] [expr {[y_of [expr {$row + 1}]] + $plate}] \
        [expr {$x + $plate}] [expr {[y_of $row] + $tab_bottom}]
}

for {set column -1} {$column < $columns} {incr column} {
    join_across -1 $column
    join_across $rows $column
}
for {set row -1} {$row < $rows} {incr row} {
    join_down $row -1
    join_down $row $columns
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[kind $row $column] ne "d"} continue
        if {$row == 0} {
            join_down -1 $column
        } elseif {$row == $rows - 1} {
            join_down $row $column
        } elseif {$column == 0} {
            join_across $row -1
        } elseif {$column == $columns - 1} {
            join_across $row $column
        } else {
            error "spare at row $row column $column does not touch the ring"
        }
    }
}

# Substrate taps under the west and east ring columns, tied to the met2
# sheets at every row, so that the substrate under the array is vssa.
set tap_north [expr {[y_of -1] + $shield_via}]
set tap_south [expr {[y_of [expr {$rows - 1}]] + $shield_via}]
foreach column [list -1 $columns] {
    set x [x_of $column]
    rect psd   [expr {$x - 0.2}]   $tap_south [expr {$x + 0.2}]   $tap_north
    rect li    [expr {$x - 0.15}]  $tap_south [expr {$x + 0.15}]  $tap_north
    rect psc   [expr {$x - 0.085}] [expr {$tap_south + 0.1}] [expr {$x + 0.085}] [expr {$tap_north - 0.1}]
    rect mcon  [expr {$x - 0.085}] [expr {$tap_south + 0.1}] [expr {$x + 0.085}] [expr {$tap_north - 0.1}]
    rect m1    [expr {$x - 0.3}]   [expr {$tap_south - 0.2}] [expr {$x + 0.3}]   [expr {$tap_north + 0.2}]
    for {set row -1} {$row < $rows} {incr row} {
        square via1 $x [expr {[y_of $row] + $shield_via}] 0.13
    }
}

set x [x_of -1]
set y [expr {([y_of $centre_row] + $plate + [y_of [expr {$centre_row - 1}]] + $tab_bottom) / 2.0}]
label_on vssa m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]

file mkdir build/gds
gds write build/gds/cdac_array.gds
quit -noprompt
