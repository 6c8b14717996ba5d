# ============================================================================
# comparator.tcl    Comparator layout: interleaved delay lines, arbiter
# ============================================================================

# Coordinates are in um. Column x is taken from the column centre, y from the
# bottom of the vssa rail. Devices come from the kit's generators; every wire
# is a plain box.

units internal
snap internal
box 0 0 1um 1um
set unit [lindex [box values] 2]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set pitch      6.0
set rail_vss   {0.0 0.6}
set rail_vdd   {10.2 10.8}
set nwell_y    {6.95 11.0}
set bus_inp    1.2
set bus_inn    1.95
set guards     {17.25 18.65 20.05}
set track_p    17.95
set track_n    19.35
set arb_tracks {1.2 2.0 2.8}
set cap_sheet  {12.925 15.875}

# nmos diffusions end at 6.2, pmos diffusions start at 7.5, so every gate
# contact pair meets in the same gap
set nmos_top   6.2
set pmos_bot   7.5
set input_bot  2.6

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

# cut half size, then lower and upper metal half sizes (x y)
array set cuts {
    mcon {0.085 li 0.085 0.085 m1 0.115 0.145}
    via1 {0.13  m1 0.16 0.16   m2 0.16 0.16}
    via2 {0.14  m2 0.185 0.185 m3 0.165 0.165}
    via3 {0.16  m3 0.25 0.25   m4 0.165 0.165}
}

proc via {cut x y} {
    global cuts
    lassign $cuts($cut) h lower lx ly upper ux uy
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y args} {
    foreach cut $args { via $cut $x $y }
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Height of a device with both gate contacts. With one contact the generator
# centres the shorter cell, so the diffusion sits off the cell centre by half
# the difference.
proc full_height {type w l} {
    global heights
    set key "$type $w $l"
    if {![info exists heights($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type probe w $w l $l nf 1 m 1 \
            guard 0 topc 1 botc 1
        select cell probe
        lassign [box values] x1 y1 x2 y2
        set heights($key) [expr {$y2 - $y1}]
        delete
    }
    return $heights($key)
}

# MOSFET centred on (x, y); gate is the side of its gate contact
proc mos {name type w l x y gate} {
    global unit
    set height [full_height $type $w $l]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$gate eq "top"} {
        set centre [expr {$y2 - $height / 2.0}]
    } else {
        set centre [expr {$y1 + $height / 2.0}]
    }
    move to [expr {round($x * $unit - ($x2 - $x1) / 2.0)}] \
        [expr {round($y * $unit - ($centre - $y1))}]
}

proc mim {name x y} {
    global unit
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2.55 l 2.55 m 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($x * $unit - ($x2 - $x1) / 2.0)}] \
        [expr {round($y * $unit - ($y2 - $y1) / 2.0)}]
}

proc place {cell name x} {
    getcell $cell child 0 0 parent [coord $x] 0
    identify $name
}

# ----------------------------------------------------------------------------
# Gate pair: nmos under pmos, gates joined across the gap
# ----------------------------------------------------------------------------
# Strip offsets are those of the kit's generator at nf = 1: source and drain
# metal1 sit at +-(l/2 + 0.03) to +-(l/2 + 0.26).
proc strips {l} {
    return [list [expr {$l / 2.0 + 0.03}] [expr {$l / 2.0 + 0.26}]]
}

# Inverter-type slice at x: sources to the rails, drains out to the right,
# gate on an m1 via at (x, 6.82) for its pin.
proc gate_pair {prefix x ntype nw nl ptype pw pl} {
    global nmos_top pmos_bot rail_vss rail_vdd
    set ny [expr {$nmos_top - $nw / 2.0}]
    set py [expr {$pmos_bot + $pw / 2.0}]
    mos ${prefix}n $ntype $nw $nl $x $ny top
    mos ${prefix}p $ptype $pw $pl $x $py bottom
    lassign [strips $nl] ni no
    lassign [strips $pl] pi po

    # gate across the gap, via to its pin
    rect m1 [expr {$x - 0.145}] 6.36 [expr {$x + 0.145}] 7.295
    via via1 $x 6.82

    # sources
    rect m1 [expr {$x - $no}] [lindex $rail_vss 0] [expr {$x - $ni}] $ny
    rect m1 [expr {$x - $po}] $py [expr {$x - $pi}] [lindex $rail_vdd 1]

    # drains
    rect m1 [expr {$x + $ni}] [expr {$ny - 0.2}] [expr {$x + 0.9}] [expr {$ny + 0.2}]
    rect m1 [expr {$x + $pi}] [expr {$py - 0.2}] [expr {$x + 0.9}] [expr {$py + 0.2}]
    via via1 [expr {$x + 0.75}] $ny
    via via1 [expr {$x + 0.75}] $py
}

# vertical m2 pin from y1 to y2 at x
proc pin {x y1 y2} {
    rect m2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# m3 track from x1 to x2 at y, with its via2 at both ends
proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
    via via2 $x1 $y
    via via2 $x2 $y
}

# ----------------------------------------------------------------------------
# Delay stage
# ----------------------------------------------------------------------------
# Pins: in at x = -0.85 and out at x = 0.75, m2 up to the line tracks above
# the loads; the input gate on an m1 stub at x = 0 down to y = 0.9; the load's
# bottom plate in the m3 sheet.
load vcdl_stage
units internal
snap internal

# input device, gate contact at the bottom
mos min nfet_01v8 2 2 0 [expr {$input_bot + 1.0}] bottom
rect m1 -0.16 0.9 0.16 2.44
rect m1 1.03 3.3 2.35 3.9
rect m1 2.05 [lindex $rail_vss 0] 2.35 6.2

# foot: input drain straight up to the trigger source
rect m1 -1.26 4.5 -1.03 5.3

# trigger and precharge on in, node x on their drains
mos trig nfet_01v8 1 0.3 -0.85 5.7 top
mos pre pfet_01v8 0.42 0.25 -0.85 [expr {$pmos_bot + 0.21}] bottom
rect m1 -0.995 6.36 -0.705 7.295
via via1 -0.85 6.82
pin -0.85 6.82 $track_n
rect m1 -0.67 5.4 0.0 6.0
rect m1 -0.695 7.56 0.0 7.86
rect m1 -1.235 7.7 -1.005 [lindex $rail_vdd 1]

# sense inverter on x
mos sn nfet_01v8_lvt 1 0.5 1.7 5.7 top
mos sp pfet_01v8_lvt 2 0.5 1.7 [expr {$pmos_bot + 1.0}] bottom
rect m1 1.47 6.36 1.93 7.295
rect m1 0.55 5.4 1.42 6.0
rect m1 0.55 8.2 1.42 8.8
via via1 0.75 5.7
via via1 0.75 8.5
pin 0.75 5.7 $track_n
rect m1 1.98 9.0 2.21 [lindex $rail_vdd 1]

# node x: drains, sense gates, then up to the load's top plate
rect m1 -0.3 5.4 0.0 9.91
rect m1 -0.3 6.75 1.5 7.0
via via1 -0.15 9.75
rect m2 -0.35 9.55 0.05 11.4
rect m3 -0.4 10.95 0.1 11.45
stack -0.15 11.2 via2 via3
rect m4 -0.4 11.0 0.1 13.5

# load: 2.55 x 2.55 um MIM, top plate on x
mim cload 0.5 14.4

# ----------------------------------------------------------------------------
# Arbiter
# ----------------------------------------------------------------------------
# NAND latch, its outputs and the ready gate in a row of gate pairs. Inputs
# endp and endn are the m2 pins at x = 0 and x = 6, so that both line ends
# see the same wire. Tracks: latp, latn, then the buffer chain.
load arbiter
units internal
snap internal

# NAND of gate b (bottom of the nmos stack) and gate a; returns its output x
proc nand {prefix xb} {
    global nmos_top pmos_bot rail_vss rail_vdd
    set xa [expr {$xb + 1.5}]
    set mid [expr {$xb + 0.75}]
    set ny [expr {$nmos_top - 0.5}]
    set py [expr {$pmos_bot + 0.5}]
    foreach side {b a} x [list $xb $xa] {
        mos ${prefix}n$side nfet_01v8 1 0.15 $x $ny top
        mos ${prefix}p$side pfet_01v8 1 0.15 $x $py bottom
        rect m1 [expr {$x - 0.145}] 6.36 [expr {$x + 0.145}] 7.295
        via via1 $x 6.82
    }

    # nmos stack: vssa, b, a, output
    rect m1 [expr {$xb - 0.335}] [lindex $rail_vss 0] [expr {$xb - 0.105}] $ny
    rect m1 [expr {$xb + 0.105}] [expr {$ny - 0.2}] [expr {$xa - 0.105}] [expr {$ny + 0.2}]
    rect m1 [expr {$xa + 0.105}] [expr {$ny - 0.2}] [expr {$xa + 0.9}] [expr {$ny + 0.2}]
    via via1 [expr {$xa + 0.75}] $ny

    # pmos in parallel, drains meet between the two
    rect m1 [expr {$xb - 0.335}] $py [expr {$xb - 0.105}] [lindex $rail_vdd 1]
    rect m1 [expr {$xa + 0.105}] $py [expr {$xa + 0.335}] [lindex $rail_vdd 1]
    rect m1 [expr {$xb + 0.105}] [expr {$py - 0.2}] [expr {$xa - 0.105}] [expr {$py + 0.2}]
    via via1 $mid $py

    # output: over the pmos to the stack's top drain
    rect m2 [expr {$mid - 0.2}] 9.7 [expr {$xa + 0.95}] 10.1
    rect m2 [expr {$xa + 0.55}] [expr {$ny - 0.2}] [expr {$xa + 0.95}] 10.1
    rect m2 [expr {$mid - 0.2}] $py [expr {$mid + 0.2}] 10.1
    return $mid
}

lassign $arb_tracks t_latp t_latn t_chain

# latch
set latp [nand latp 0.0]
gate_pair dummy 3.5 nfet_01v8 0.5 0.15 pfet_01v8 1 0.15
set latn [nand latn 6.0]

# cmp buffer
gate_pair cmp0 9.5  nfet_01v8 0.5 0.15 pfet_01v8 1 0.15
gate_pair cmp1 11.5 nfet_01v8 0.5 0.15 pfet_01v8 1 0.15
gate_pair cmp2 13.5 nfet_01v8 1 0.15 pfet_01v8 2 0.15

# ready: NAND of both latch sides
set held [nand held 15.5]
gate_pair rdy1 19.0 nfet_01v8 0.5 0.15 pfet_01v8 1 0.15
gate_pair rdy2 21.0 nfet_01v8 1 0.15 pfet_01v8 2 0.15

# pins: inputs at the gate vias (y 6.82), outputs at their drain vias
pin 0.0 6.82 $track_p
pin 6.0 6.82 $track_n
foreach {x net} {1.5 latn 3.5 latp 7.5 latp 9.5 latn 11.5 chain 13.5 chain 15.5 latp
                 17.0 latn 19.0 chain 21.0 chain} {
    pin $x [set t_$net] 6.82
}
pin $latp $t_latp 8.0
pin $latn $t_latn 8.0
pin $held $t_chain 8.0
pin 4.25 5.95 8.0
foreach x {10.25 12.25 19.75} { pin $x $t_chain 8.0 }
pin 14.25 5.7 8.5
pin 21.75 5.7 8.5

# tracks
track $t_latp $latp 15.5
via via2 3.5 $t_latp
via via2 7.5 $t_latp
track $t_latn 1.5 17.0
via via2 $latn $t_latn
via via2 9.5 $t_latn
track $t_chain 10.25 11.5
track $t_chain 12.25 13.5
track $t_chain $held 19.0
track $t_chain 19.75 21.0

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
load comparator
units internal
snap internal

# columns: kickback and clock buffer at -5 to -2, dummies at -1 and 16,
# line P in even and line N in odd columns from 0 to 15
proc column {i} {
    global pitch
    return [expr {$i * $pitch}]
}
set left  [expr {[column -5] - 3.0}]
set arb_x [expr {[column 16] + 4.5}]
set right [expr {$arb_x + 23.0}]

# stages
for {set i 0} {$i < 16} {incr i} {
    set line [expr {$i % 2 ? "n" : "p"}]
    set k [expr {$i / 2 + 1}]
    set x [column $i]
    place vcdl_stage x$line$k $x
    if {$line eq "p"} {
        stack $x $bus_inp via1 via2
    } else {
        stack $x $bus_inn via1 via2
    }
}

# line wiring: each stage's out to the in two columns on, on the line's track
# in the channel above the loads. Both tracks run between vssa guards, so
# that each sees the same neighbours; the guards are tied at both ends of the
# channel, beyond the tracks.
set channel_l [expr {[column -4] - 0.75}]
set channel_r [expr {$arb_x + 7.5}]
foreach y $guards {
    rect m3 $channel_l [expr {$y - 0.2}] $channel_r [expr {$y + 0.2}]
}
foreach x [list $channel_l $channel_r] {
    pin $x [lindex $guards 0] [lindex $guards 2]
    foreach y $guards { via via2 $x $y }
}
for {set i 0} {$i < 14} {incr i} {
    set y [expr {$i % 2 ? $track_n : $track_p}]
    track $y [expr {[column $i] + 0.75}] [expr {[column [expr {$i + 2}]] - 0.85}]
}

# line ends to the arbiter over equal lengths, labelled so that benches can
# probe them on a layout that fails LVS
place arbiter xarb $arb_x
track $track_p [expr {[column 14] + 0.75}] $arb_x
track $track_n [expr {[column 15] + 0.75}] [expr {$arb_x + 6.0}]
foreach net {endp endn} y [list $track_p $track_n] {
    box [coord [expr {$arb_x - 2.0}]] [coord [expr {$y - 0.1}]] [coord [expr {$arb_x - 1.8}]] [coord [expr {$y + 0.1}]]
    label $net c m3
}

# dummies at both ends of the input row and the load row, tied to vssa
foreach i {-1 16} {
    set x [column $i]
    mos dummy_in$i nfet_01v8 2 2 $x [expr {$input_bot + 1.0}] bottom
    rect m1 [expr {$x - 0.15}] [lindex $rail_vss 0] [expr {$x + 0.15}] 2.44
    foreach s {-1 1} {
        rect m1 [expr {$x + $s * 1.03}] 3.3 [expr {$x + $s * 2.35}] 3.9
        rect m1 [expr {$x + $s * 2.05}] [lindex $rail_vss 0] [expr {$x + $s * 2.35}] 3.9
    }
    mim dummy_cap$i [expr {$x + 0.5}] 14.4
    rect m4 [expr {$x + 0.8}] 13.9 [expr {$x + 2.4}] 14.9

    # bottom plates: sheet to the vssa rail
    set strap [expr {$x - 2.5}]
    via via1 $strap 0.3
    pin $strap 0.3 [lindex $guards 0]
    via via2 $strap 13.3
    via via2 $strap [lindex $guards 0]
}
rect m3 [expr {[column -1] - 2.9}] [lindex $cap_sheet 0] [expr {[column 16] + 2.9}] [lindex $cap_sheet 1]

# input buses
rect m3 $left [expr {$bus_inp - 0.2}] [expr {[column 16] + 2.9}] [expr {$bus_inp + 0.2}]
rect m3 $left [expr {$bus_inn - 0.2}] [expr {[column 16] + 2.9}] [expr {$bus_inn + 0.2}]

# kickback devices beside the input buses, channel to clk_b
foreach i {-3 -2} bus [list $bus_inp $bus_inn] name {kickp kickn} {
    set x [column $i]
    mos $name nfet_01v8 1.1 2 $x [expr {$input_bot + 0.55}] bottom
    rect m1 [expr {$x - 0.16}] 0.9 [expr {$x + 0.16}] 2.44
    stack $x $bus via1 via2
    rect m1 [expr {$x - 1.26}] 3.6 [expr {$x - 1.03}] 4.75
    rect m1 [expr {$x + 1.03}] 3.6 [expr {$x + 1.26}] 4.75
    rect m1 [expr {$x - 1.26}] 4.45 [expr {$x + 1.26}] 4.75
    via via1 $x 4.6
}

# clock buffer: clk to clk_b to go
set x1 [column -5]
set x2 [column -4]
gate_pair clk1 $x1 nfet_01v8 0.5 0.15 pfet_01v8 1 0.15
gate_pair clk2 $x2 nfet_01v8 1 0.15 pfet_01v8 2 0.15
rect m1 [expr {$x1 + 0.6}] 4.4 [expr {$x1 + 0.9}] 8.2
via via1 [expr {$x1 + 0.75}] 4.6
rect m2 [expr {$x1 + 0.55}] 4.4 [expr {[column -2] + 0.2}] 4.8
rect m1 [expr {$x1 + 0.6}] 6.7 $x2 6.95
rect m1 [expr {$x2 + 0.6}] 5.5 [expr {$x2 + 0.9}] 9.6
via via1 [expr {$x2 + 0.75}] 9.4
pin [expr {$x2 + 0.75}] 9.4 $track_n

# go: both lines start from the buffer over the channel, where no device
# node lies under the wire
track $track_p [expr {$x2 + 0.75}] [expr {[column 0] - 0.85}]
track $track_n [expr {$x2 + 0.75}] [expr {[column 1] - 0.85}]

# rails, taps and well
set y1 [lindex $rail_vss 0]
set y2 [lindex $rail_vss 1]
rect m1 $left $y1 $right $y2
rect psd [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
rect li [expr {$left + 0.2}] [expr {$y1 + 0.15}] [expr {$right - 0.2}] [expr {$y2 - 0.15}]
rect psc [expr {$left + 0.3}] [expr {$y1 + 0.215}] [expr {$right - 0.3}] [expr {$y2 - 0.215}]
rect mcon [expr {$left + 0.3}] [expr {$y1 + 0.215}] [expr {$right - 0.3}] [expr {$y2 - 0.215}]

set y1 [lindex $rail_vdd 0]
set y2 [lindex $rail_vdd 1]
rect nwell $left [lindex $nwell_y 0] $right [lindex $nwell_y 1]
rect m1 $left $y1 $right $y2
rect nsd [expr {$left + 0.3}] [expr {$y1 + 0.1}] [expr {$right - 0.3}] [expr {$y2 - 0.1}]
rect li [expr {$left + 0.4}] [expr {$y1 + 0.15}] [expr {$right - 0.4}] [expr {$y2 - 0.15}]
rect nsc [expr {$left + 0.5}] [expr {$y1 + 0.215}] [expr {$right - 0.5}] [expr {$y2 - 0.215}]
rect mcon [expr {$left + 0.5}] [expr {$y1 + 0.215}] [expr {$right - 0.5}] [expr {$y2 - 0.215}]

# ports
label_on vssa m1 $left [lindex $rail_vss 0] [expr {$left + 1.0}] [lindex $rail_vss 1]
label_on vdda m1 $left [lindex $rail_vdd 0] [expr {$left + 1.0}] [lindex $rail_vdd 1]
label_on inp m3 $left [expr {$bus_inp - 0.2}] [expr {$left + 1.0}] [expr {$bus_inp + 0.2}]
label_on inn m3 $left [expr {$bus_inn - 0.2}] [expr {$left + 1.0}] [expr {$bus_inn + 0.2}]
label_on clk m1 [expr {$x1 - 2.0}] 6.7 $x1 6.95
label_on cmp m2 [expr {$arb_x + 14.05}] 5.9 [expr {$arb_x + 14.45}] 8.3
label_on rdy m2 [expr {$arb_x + 21.55}] 5.9 [expr {$arb_x + 21.95}] 8.3

file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
