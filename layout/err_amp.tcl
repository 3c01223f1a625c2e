# DRAWING PROCEDURES
# Every coordinate is in um.
source [file join [file dirname [info script]] contacts.tcl]

# Buses run on metal2 and risers on metal3, both 0.5 um wide; strips and gate lines stay on metal1.
proc bus {y x0 x1} {rect metal2 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]}
proc riser {x y0 y1} {rect metal3 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]}
proc line1 {x y0 y1} {rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]}
proc strap {y x0 x1} {rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]}

# Generated cells are cached by their parameters, and the instance centre goes to (x, y).
proc place {name device params x y} {
    global cells
    set key "$device $params"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$device {*}$params]
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# A strip runs from the device edge to its bus. A strip on the supply also gets a contact where
# it crosses the guard ring, and the small devices use only that contact for their supply side.
proc to_bus {x edge y} {
    line1 $x $edge $y
    via1 $x $y
}
proc to_ring {x edge ring} {
    line1 $x $edge $ring
    mcon $x $ring
}

# Ports are numbered in the order of the .subckt line, and plain labels get no number.
proc pin {name layer x y {port 1}} {
    global port_index
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {
        port make [incr port_index]
    }
}
set port_index 0

# Start from the empty cell, because load would read the previous err_amp.mag and draw over it.
cellname rename (UNNAMED) err_amp
tech unlock *

# DEVICES
# The PMOS row hangs down from its guard-ring edge at y = 22.5 and the NMOS row up from y = 0,
# so every strip leaves its device at the same height (23.035 and -0.535). Neighbouring rings
# share their edge. Where a shorter device meets a taller one, the shorter drops the tap contacts
# on that side, because the two contact pitches would clash (licon.2).
set pmos_ring 22.5
set nmos_ring 0.0
set pmos_edge 23.035
set nmos_edge -0.535
set pair_ring 8.0
set pair_edge 8.535

set big_p   {w 25 l 2 nf 14 topc 1 botc 0}
set tail    {w 25 l 2 nf 6 topc 1 botc 0}
set pair    {w 6.25 l 2 nf 4 topc 1 botc 0}
set load    {w 4 l 3 nf 6 topc 0 botc 1}
set sink    {w 4 l 3 nf 13 topc 0 botc 1}

place XMIP   sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0 grc 0} 0.79 23.655
place XMEN   sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1 topc 1 botc 0} 2.37 25.155
place XMOFFP sky130_fd_pr__pfet_01v8 {w 1 l 0.5 nf 1 topc 1 botc 0 glc 0 grc 0} 4.125 23.655
place XMT    sky130_fd_pr__pfet_01v8_lvt $tail 12.53 35.655
place XM7    sky130_fd_pr__pfet_01v8_lvt $big_p 36.57 35.655

# Input pair ABBA in its own well: fingers 1 and 4 are MINM, 2 and 3 are MINP.
set pair_x 17.81
place XPAIR sky130_fd_pr__pfet_01v8_lvt $pair $pair_x 11.78

place XMIN   sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 topc 0 botc 1 grc 0} 0.79 -0.88
place XMOFFN sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 topc 0 botc 1} 2.545 -1.13
place XMEQ   sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 topc 0 botc 1} 4.475 -1.13
place XMEQD  sky130_fd_pr__nfet_01v8 {w 0.5 l 0.5 nf 1 topc 0 botc 1 glc 0 grc 0} 6.405 -0.88
place XML    sky130_fd_pr__nfet_01v8_lvt $load $pair_x -2.63
place XM6    sky130_fd_pr__nfet_01v8_lvt $sink 50.205 -2.63
place XMZ    sky130_fd_pr__nfet_01v8 {w 1 l 6 nf 1 topc 0 botc 1 glc 0} 75.875 -1.13

# Miller capacitor right of the rows: metal4 top plate on LOADB, metal3 bottom plate on CF.
set cap_x 111.43
set cap_y 22.0
place XCC sky130_fd_pr__cap_mim_m3_1 {w 53 l 53 wmax 53 lmax 53} $cap_x $cap_y

# BUS HEIGHTS
array set lower {CF 1.0 ENB 2.0 OUT 3.0 VSS 4.0 LOADB 5.0 LOADA 6.0 CS 7.0}
array set upper {ENB 17.5 CS 18.5 VT 19.5 OUT 20.5 VDD 21.5}
array set top {EN 50.0 ENB 51.0}
array set bottom {EN -6.0 ENB -7.0}
set inm_y 16.5
set cs_x 11.31
set out_x 24.5
set en_x -2.0
set enb_x -3.0

# PMOS ROW
to_bus 0.57 $pmos_edge $upper(ENB)
to_ring 1.01 $pmos_edge $pmos_ring
to_ring 2.15 $pmos_edge $pmos_ring
to_bus 2.59 $pmos_edge $upper(VT)
to_ring 3.73 $pmos_edge $pmos_ring
to_bus 4.52 $pmos_edge $upper(OUT)

# tail strips alternate VT and CS
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {12.53 + ($k - 3) * 2.29}]
    to_bus $x $pmos_edge [expr {$k % 2 ? $upper(CS) : $upper(VT)}]
}

# second-stage PMOS strips alternate VDD and OUT
for {set k 0} {$k <= 14} {incr k} {
    set x [expr {36.57 + ($k - 7) * 2.29}]
    if {$k % 2} {
        to_bus $x $pmos_edge $upper(OUT)
    } else {
        to_ring $x $pmos_edge $pmos_ring
        to_bus $x $pmos_ring $upper(VDD)
    }
}

bus $upper(ENB) $enb_x 0.57
bus $upper(CS) 7.95 17.11
bus $upper(VT) 2.59 19.4
bus $upper(OUT) 4.52 50.31
bus $upper(VDD) 20.54 52.6

# VPT strap over the gate contacts of MT and M7
strap 48.295 5.825 52.435

# small PMOS gates up to the top buses
foreach x {0.79 4.125} y {24.295 24.295} {
    line1 $x $y $top(EN)
    via1 $x $top(EN)
}
line1 2.37 27.295 $top(ENB)
via1 2.37 $top(ENB)
bus $top(EN) $en_x 4.125
bus $top(ENB) $enb_x 2.37

# INPUT PAIR
# Strips from left to right: LOADA CS LOADB CS LOADA. Every wire leaves the pair downwards
# or above its gate contacts, so nothing crosses the channels.
foreach offset {-4.58 -2.29 0 2.29 4.58} net {LOADA CS LOADB CS LOADA} {
    set x [expr {$pair_x + $offset}]
    if {$net eq "CS"} {
        to_ring $x $pair_edge $pair_ring
        to_bus $x $pair_ring $lower(CS)
    } else {
        to_bus $x $pair_edge $lower($net)
    }
}
set gate_y 15.045
strap $gate_y [expr {$pair_x - 2.125}] [expr {$pair_x + 2.125}]
foreach offset {-3.435 3.435} {
    set x [expr {$pair_x + $offset}]
    via1 $x $gate_y
    rect metal2 [expr {$x - 0.25}] $gate_y [expr {$x + 0.25}] $inm_y
}
bus $inm_y [expr {$pair_x - 3.435}] [expr {$pair_x + 3.435}]

# NMOS ROW
to_bus 0.57 $nmos_edge $lower(ENB)
to_ring 1.01 $nmos_edge $nmos_ring
to_ring 2.15 $nmos_edge $nmos_ring
to_bus 2.94 $nmos_edge $lower(LOADB)
to_bus 4.08 $nmos_edge $lower(LOADA)
to_bus 4.87 $nmos_edge $lower(LOADB)
to_bus 6.01 $nmos_edge $lower(LOADB)
to_bus 6.8 $nmos_edge $lower(LOADB)

# Mirror load ABBAAB: drains LOADA LOADB LOADA LOADB on strips 0, 2, 4 and 6, sources between.
foreach k {0 1 2 3 4 5 6} net {LOADA VSS LOADB VSS LOADA VSS LOADB} {
    set x [expr {$pair_x + ($k - 3) * 3.29}]
    if {$net eq "VSS"} {
        to_ring $x $nmos_edge $nmos_ring
        to_bus $x $nmos_ring $lower(VSS)
    } else {
        to_bus $x $nmos_edge $lower($net)
    }
}

# second-stage NMOS strips alternate VSS and OUT
for {set k 0} {$k <= 13} {incr k} {
    set x [expr {28.82 + $k * 3.29}]
    if {$k % 2} {
        to_bus $x $nmos_edge $lower(OUT)
    } else {
        to_ring $x $nmos_edge $nmos_ring
        to_bus $x $nmos_ring $lower(VSS)
    }
}
to_bus 72.73 $nmos_edge $lower(OUT)
to_bus 79.02 $nmos_edge $lower(CF)

# Gate straps under the load and the sink, each joined to its drain bus along the shared ring edge.
set strap_y -4.75
strap $strap_y 7.255 27.515
line1 7.37 [expr {$strap_y - 0.115}] $lower(LOADA)
via1 7.37 $lower(LOADA)
rect metal1 7.15 [expr {$lower(LOADA) - 0.22}] 8.16 [expr {$lower(LOADA) + 0.22}]
strap $strap_y 28.135 71.425
line1 28.25 [expr {$strap_y - 0.115}] $lower(LOADB)
via1 28.25 $lower(LOADB)
rect metal1 27.46 [expr {$lower(LOADB) - 0.22}] 28.47 [expr {$lower(LOADB) + 0.22}]

# inverter and power-down gates
line1 0.79 -1.25 $bottom(EN)
via1 0.79 $bottom(EN)
line1 2.545 -1.75 $bottom(ENB)
via1 2.545 $bottom(ENB)
bus $bottom(EN) $en_x 0.79
bus $bottom(ENB) $enb_x 2.545

# gate stubs for the control pins
line1 4.475 -1.75 -3.0
line1 6.405 -1.25 -3.0
line1 75.875 -1.75 -3.0

bus $lower(CF) 79.02 83.0
bus $lower(ENB) $enb_x 0.57
bus $lower(OUT) $out_x 72.73
bus $lower(VSS) 11.23 71.59
bus $lower(LOADB) 2.94 82.0
bus $lower(LOADA) 4.08 22.39
bus $lower(CS) $cs_x 20.1

# RISERS
riser $cs_x $lower(CS) $upper(CS)
via2 $cs_x $lower(CS)
via2 $cs_x $upper(CS)
riser $out_x $lower(OUT) $upper(OUT)
via2 $out_x $lower(OUT)
via2 $out_x $upper(OUT)
riser $en_x $bottom(EN) $top(EN)
via2 $en_x $bottom(EN)
via2 $en_x $top(EN)
riser $enb_x $bottom(ENB) $top(ENB)
foreach y [list $bottom(ENB) $lower(ENB) $upper(ENB) $top(ENB)] {
    via2 $enb_x $y
}

# CAPACITOR
# LOADB reaches the top plate on metal4 from a via stack left of the bottom plate.
set plate_left [expr {$cap_x - 27.43}]
via2 82.0 $lower(LOADB)
via3 82.0 $lower(LOADB)
rect metal4 82.0 [expr {$lower(LOADB) - 0.25}] [expr {$plate_left + 2.0}] [expr {$lower(LOADB) + 0.25}]
via2 83.0 $lower(CF)
rect metal3 83.0 [expr {$lower(CF) - 0.25}] [expr {$plate_left + 0.5}] [expr {$lower(CF) + 0.25}]

# LABELS
pin VDD metal2 40.0 $upper(VDD)
pin VSS metal2 40.0 $lower(VSS)
pin EN metal2 0.0 $top(EN)
pin INP metal1 $pair_x $gate_y
pin INM metal2 $pair_x $inm_y
pin OUT metal2 40.0 $lower(OUT)
pin VPT metal1 30.0 48.295
rect metal1 -5.5 -9.25 -5.0 -8.75
pin VG metal1 -5.25 -9.0
pin LOADA metal2 5.0 $lower(LOADA)
pin LOADB metal2 5.0 $lower(LOADB)
rect metal1 -4.0 -9.25 -3.5 -8.75
pin CMPMODE metal1 -3.75 -9.0
pin CMPMODE_B metal1 75.875 -2.9
pin EQ metal1 4.475 -2.9
pin EQ_B metal1 6.405 -2.9

pin CS metal2 14.0 $lower(CS) 0
pin VT metal2 10.0 $upper(VT) 0
pin CF metal2 81.0 $lower(CF) 0
pin ENB metal2 -1.0 $lower(ENB) 0

# WRITE
select top cell
writeall force
gds write err_amp
quit -noprompt
