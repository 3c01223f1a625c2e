# DRAWING PROCEDURES
# Every coordinate is in um.
source [file join [file dirname [info script]] contacts.tcl]

# Buses run on metal2 and risers on metal3, both 0.5 um wide; strips and gate lines stay on metal1.
proc hbus {y x0 x1} {rect metal2 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]}
proc riser {x y0 y1} {rect metal3 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]}
proc vwire {x y0 y1} {rect metal2 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]}
proc hwire {y x0 x1} {rect metal3 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]}
proc line1 {x y0 y1} {rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]}
proc strap {y x0 x1} {rect metal1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]}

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

# DEVICE TYPES
# Kit generator, parameters, and the generated cell's geometry measured from its centre:
# half width, half height, strip x offsets, strip ends (low, high), gate bar y and half length.
# NMOS types have their gate bars on top and leave by the bottom; PMOS types the other way round.
array set type {
    nsm   {nfet_01v8     {w 1 l 0.5 nf 1 topc 1 botc 0}     1.23  1.395 {-0.395 0.395}        -0.655 0.345  0.62  0.23}
    mz    {nfet_01v8     {w 1 l 6 nf 1 topc 1 botc 0}       3.98  1.395 {-3.145 3.145}        -0.655 0.345  0.62  2.98}
    ncap  {nfet_01v8     {w 10 l 10 nf 1 topc 1 botc 0}     5.98  5.895 {-5.145 5.145}        -5.155 4.845  5.12  4.98}
    sink  {nfet_01v8     {w 8 l 2 nf 2 topc 1 botc 0}       3.125 4.895 {-2.29 0 2.29}        -4.155 3.845  4.12  2.125}
    sink8 {nfet_01v8     {w 8 l 8 nf 2 topc 1 botc 0}       9.125 4.895 {-8.29 0 8.29}        -4.155 3.845  4.12  8.125}
    diode8 {nfet_01v8    {w 4 l 8 nf 2 topc 1 botc 0}       9.125 2.895 {-8.29 0 8.29}        -2.155 1.845  2.12  8.125}
    casc  {nfet_01v8_lvt {w 4 l 1 nf 2 topc 1 botc 0}       2.125 2.895 {-1.29 0 1.29}        -2.155 1.845  2.12  1.125}
    pair  {pfet_01v8_lvt {w 6.25 l 2 nf 4 topc 1 botc 0}    5.415 4.045 {-4.58 -2.29 0 2.29 4.58} -3.305 2.945 3.265 4.415}
    psm   {pfet_01v8     {w 1 l 0.5 nf 1 topc 0 botc 1}     1.23  1.42  {-0.395 0.395}        -0.32  0.68  -0.64  0.23}
    peq   {pfet_01v8_lvt {w 1 l 0.5 nf 1 topc 0 botc 1}     1.23  1.42  {-0.395 0.395}        -0.32  0.68  -0.64  0.23}
    peqd  {pfet_01v8_lvt {w 0.5 l 0.5 nf 1 topc 0 botc 1}   1.23  1.17  {-0.395 0.395}        -0.07  0.43  -0.39  0.23}
    men   {pfet_01v8     {w 10 l 0.5 nf 4 topc 0 botc 1}    2.415 5.92  {-1.58 -0.79 0 0.79 1.58} -4.82 5.18 -5.14 1.415}
    mir   {pfet_01v8_lvt {w 12.5 l 1 nf 2 topc 0 botc 1}    2.125 7.17  {-1.29 0 1.29}        -6.07  6.43  -6.39  1.125}
    vptu  {pfet_01v8_lvt {w 25 l 2 nf 2 topc 0 botc 1}      3.125 13.42 {-2.29 0 2.29}        -12.32 12.68 -12.64 2.125}
}
proc geometry {kind} {
    lassign $::type($kind) device params hw hh strips low high bar half
    return [dict create device $device params $params hw $hw hh $hh strips $strips low $low high $high bar $bar half $half]
}

# Generated cells are cached by their parameters, and the instance centre goes to (x, y).
proc place {name kind x y} {
    global cells
    set g [geometry $kind]
    set key "[dict get $g device] [dict get $g params]"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $g device] {*}[dict get $g params]]
    }
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cells($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# ROWS
# Cells stand side by side with their guard rings on one line: the NMOS row's bottom ring
# edge at y = 90 and the PMOS row's at y = 115.5. Each cell is recorded with its centre.
set nmos_ring 90.0
set pmos_ring 115.5
set gap 0.6
proc row_cell {row name kind} {
    global at
    set g [geometry $kind]
    set hw [dict get $g hw]
    set hh [dict get $g hh]
    set x [expr {$::cursor($row) + $hw}]
    set y [expr {($row eq "n" ? $::nmos_ring : $::pmos_ring) + $hh - 0.265}]
    place X$name $kind $x $y
    set at($name) [list $kind $x $y]
    set ::cursor($row) [expr {$x + $hw + $::gap}]
}

# Each net's buses collect the x of every wire that lands on them and are drawn last.
# Regions: n below the NMOS row, c the channel between the rows, p above the PMOS row.
array set bus_y {
    n,VSS 75 n,SBN 76 n,NB 77 n,N7 78 n,OUT 79 n,CF 80 n,ENB 81 n,CS 82 n,SA 83 n,MA 84
    n,LOADA 85 n,LOADB 86 n,MB 87 n,SB 88
    c,NB 103 c,VCN 104 c,N7 105 c,CMPMODE_B 106 c,ENB 107 c,MA 108 c,EN 109 c,MB 110
    c,VPT 111 c,EQ_B 112 c,EQ 113
    p,VT 143.5 p,CS 144.5 p,VCN 145.5 p,N7 146.5 p,PA 147.5 p,MA 148.5 p,VDD 149.5 p,MB 150.5
    p,PB 151.5 p,OUT 152.5 p,ENB 153.5
}
proc land {region net x} {
    lappend ::bus_x($region,$net) $x
    via1 $x $::bus_y($region,$net)
}

# A strip runs from the cell edge to its bus; where it is the ring's own net it also
# gets a contact on the ring it crosses.
proc strip {name index net} {
    lassign $::at($name) kind cx cy
    set g [geometry $kind]
    set x [expr {$cx + [lindex [dict get $g strips] $index]}]
    if {[dict get $g bar] > 0} {
        set region n
        set end [expr {$cy + [dict get $g low]}]
        set ring [expr {$cy - [dict get $g hh] + 0.265}]
        set own VSS
    } else {
        set region p
        set end [expr {$cy + [dict get $g high]}]
        set ring [expr {$cy + [dict get $g hh] - 0.265}]
        set own VDD
    }
    if {$net eq "CS" && $kind eq "pair"} {
        set own CS
    }
    line1 $x $end $::bus_y($region,$net)
    land $region $net $x
    if {$net eq $own} {
        mcon $x $ring
    }
}
proc strips {name nets} {
    for {set k 0} {$k < [llength $nets]} {incr k} {
        strip $name $k [lindex $nets $k]
    }
}

# The ring of a cell with no strip on the ring's net is tied by a line of its own, midway
# between its first two strips, or on the ring's left corner where the strips are too close.
proc ring_tie {name} {
    lassign $::at($name) kind cx cy
    set g [geometry $kind]
    lassign [dict get $g strips] first second
    if {$second - $first > 2.0} {
        set x [expr {$cx + ($first + $second) / 2.0}]
    } else {
        set x [expr {$cx - [dict get $g hw] + 0.265}]
    }
    if {[dict get $g bar] > 0} {
        set ring [expr {$cy - [dict get $g hh] + 0.265}]
        line1 $x $ring $::bus_y(n,VSS)
        land n VSS $x
    } else {
        set ring [expr {$cy + [dict get $g hh] - 0.265}]
        line1 $x $ring $::bus_y(p,VDD)
        land p VDD $x
    }
    mcon $x $ring
}

# Gate bars are strapped and leave from the cell's centre line into the channel.
proc gate {name net} {
    lassign $::at($name) kind cx cy
    set g [geometry $kind]
    set y [expr {$cy + [dict get $g bar]}]
    set half [dict get $g half]
    strap $y [expr {$cx - $half}] [expr {$cx + $half}]
    line1 $cx $y $::bus_y(c,$net)
    land c $net $cx
}

# Start from the empty cell, because load would read the previous err_amp.mag and draw over it.
cellname rename (UNNAMED) err_amp
tech unlock *

# NMOS ROW
# EN inverter and power-down, the compensation switch, the three bias caps, the second-stage
# sink with its diode, the folding sinks (A and B in ABBAAB, then the bias diode), the
# cascodes, and the input pair in its own well.
set cursor(n) 2.0
row_cell n MIN nsm
row_cell n MOFFN nsm
row_cell n MZ mz
row_cell n MCNB ncap
row_cell n MCVN ncap
row_cell n MCN7 ncap
row_cell n M7a sink8
row_cell n MB7 diode8
row_cell n M7b sink8
row_cell n M7c sink8
foreach name {MSA0 MSB0 MSB1 MSA1 MSA2 MSB2 MBN0 MBN1 MBN2} {
    row_cell n $name sink
}
row_cell n MCA casc
row_cell n MCB casc
set cursor(n) [expr {$cursor(n) + 2.0}]
row_cell n PAIR pair
set nmos_right $cursor(n)

# PMOS ROW
# small switches, the seven VPT units, the mirror (ABBA) with the second stage beside it,
# and the equaliser with its dummy.
set cursor(p) 2.0
row_cell p MIP psm
row_cell p MOFFP psm
row_cell p MEN men
foreach name {MU0 MU1 MU2 MU3 MU4 MU5 MU6} {
    row_cell p $name vptu
}
foreach name {MMA0 MMB0 MMB1 MMA1 M6} {
    row_cell p $name mir
}
row_cell p MEQ peq
row_cell p MEQD peqd
row_cell p MOFFM psm
set pmos_right $cursor(p)

# One n-well over the whole PMOS row, so the cells' wells merge.
rect nwell 1.5 [expr {$pmos_ring - 0.265}] [expr {$pmos_right - $gap + 0.5}] [expr {$pmos_ring + 26.575}]

# NMOS WIRING
strips MIN {ENB VSS}
gate MIN EN
strips MOFFN {NB VSS}
gate MOFFN ENB
strips MZ {CF OUT}
ring_tie MZ
gate MZ CMPMODE_B
strips MCNB {VSS VSS}
gate MCNB NB
strips MCVN {VSS VSS}
gate MCVN VCN
strips MCN7 {VSS VSS}
gate MCN7 N7
foreach name {M7a M7b M7c} {
    strips $name {VSS OUT VSS}
    gate $name N7
}
strips MB7 {VSS N7 VSS}
gate MB7 N7
foreach name {MSA0 MSA1 MSA2} {
    strips $name {SA LOADA SA}
    ring_tie $name
    gate $name NB
}
foreach name {MSB0 MSB1 MSB2} {
    strips $name {SB LOADB SB}
    ring_tie $name
    gate $name NB
}
foreach name {MBN0 MBN1 MBN2} {
    strips $name {SBN NB SBN}
    ring_tie $name
    gate $name NB
}
strips MCA {LOADA MA LOADA}
ring_tie MCA
gate MCA VCN
strips MCB {LOADB MB LOADB}
ring_tie MCB
gate MCB VCN

# INPUT PAIR
# Fingers 1 and 4 are MINM, 2 and 3 MINP: strips LOADA CS LOADB CS LOADA, the ring on CS.
# INP is strapped over the middle bars, INM bridges the outer bars on metal2 above them.
strips PAIR {LOADA CS LOADB CS LOADA}
lassign $at(PAIR) kind pair_x pair_y
set gate_y [expr {$pair_y + 3.265}]
set inm_y [expr {$gate_y + 1.455}]
strap $gate_y [expr {$pair_x - 2.125}] [expr {$pair_x + 2.125}]
strap $gate_y [expr {$pair_x - 4.415}] [expr {$pair_x - 2.455}]
strap $gate_y [expr {$pair_x + 2.455}] [expr {$pair_x + 4.415}]
foreach offset {-3.435 3.435} {
    set x [expr {$pair_x + $offset}]
    via1 $x $gate_y
    vwire $x $gate_y $inm_y
}
hbus $inm_y [expr {$pair_x - 3.435}] [expr {$pair_x + 3.435}]

# LOADA has one more strip in the pair than LOADB, so LOADB gets a dummy line of the same
# length in the gap left of the pair and a bus 20 um longer, which keep the two fold
# nodes' wiring equal.
set dummy_x [expr {$pair_x - 5.415 - 1.0}]
line1 $dummy_x $bus_y(n,LOADB) [expr {$pair_y + 2.945}]
land n LOADB $dummy_x
lappend bus_x(n,LOADB) [expr {[tcl::mathfunc::min {*}$bus_x(n,LOADB)] - 20.0}]

# PMOS WIRING
strips MIP {ENB VDD}
gate MIP EN
strips MOFFP {OUT VDD}
gate MOFFP EN
strips MEN {VDD VT VDD VT VDD}
gate MEN ENB
foreach name {MU0 MU1 MU2 MU3 MU4 MU5 MU6} drain {CS VCN CS N7 VCN CS VCN} {
    strips $name [list VT $drain VT]
    ring_tie $name
    gate $name VPT
}
foreach name {MMA0 MMA1} {
    strips $name {PA MA PA}
    ring_tie $name
    gate $name MA
}
foreach name {MMB0 MMB1} {
    strips $name {PB MB PB}
    ring_tie $name
    gate $name MA
}
strips M6 {VDD OUT VDD}
gate M6 MB
strips MEQ {MA MB}
ring_tie MEQ
gate MEQ EQ_B
gate MEQD EQ
strip MOFFM 1 VDD
gate MOFFM EN

# The dummy's strips and MOFFM's drain join MEQ's MB strip just above the rings, so MB
# carries no more long lines than MA. These cells' rings reach VDD through the shared well.
set local_y [expr {$pmos_ring + 3.4}]
set xs {}
foreach {name index} {MEQ 1 MEQD 0 MEQD 1 MOFFM 0} {
    lassign $at($name) kind cx cy
    set g [geometry $kind]
    set x [expr {$cx + [lindex [dict get $g strips] $index]}]
    line1 $x [expr {$cy + [dict get $g high]}] [expr {$local_y + 0.115}]
    lappend xs $x
}
strap $local_y [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}]

# RESISTOR ROW
# 54 units of res_high_po_2p85 and a dummy at each end, the same units as the core's.
# Letters: M RMA, m RMB, S RSA, s RSB, N RBN, X RX, D dummy. The mirror's and the sinks'
# strings are interleaved, so each pair sees the same gradient.
set order [split "DMmmMMmmMMmmMMmmMMmmMMmmMMmSssSSssSSssSSssSNNNNNNNNXXXXD" ""]
set pitch 3.33
set unit0 1.99
set pad(top) 50.74
set pad(bottom) 1.65
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 rrow l 47.1 nx [llength $order]
proc unit_x {index} {return [expr {$::unit0 + $index * $::pitch}]}

# Tracks: each string takes one track on each side for its own links, and the nets that
# leave the strings take the tracks beyond those.
proc track_y {side index} {
    if {$side eq "top"} {return [expr {54.2 + 1.2 * $index}]}
    return [expr {-2.0 - 1.2 * $index}]
}
array set string_name {M RMA m RMB S RSA s RSB N RBN X RX}
array set track {RMA 0 RMB 1 RSA 2 RSB 3 RBN 4 RX 5 PA 6 PB 7 SA 8 SB 9 SBN 10 VSS 11 VCN 12 NB 13 VDD 6}

proc stub {index side y} {
    set x [unit_x $index]
    via1 $x $::pad($side)
    vwire $x $::pad($side) $y
    via2 $x $y
}

array set outer {}
proc outer_pin {net side x} {lappend ::outer($net) [list $side $x]}

# Each unit alternates its ends, so the links of one string never overlap on a side.
proc string_chain {letter direction first last first_side} {
    set units [lsort -integer -$direction [lsearch -all $::order $letter]]
    set other [expr {$first_side eq "top" ? "bottom" : "top"}]
    set count [llength $units]
    outer_pin $first $first_side [unit_x [lindex $units 0]]
    stub [lindex $units 0] $first_side [track_y $first_side $::track($first)]
    for {set k 1} {$k < $count} {incr k} {
        set side [expr {$k % 2 ? $other : $first_side}]
        set y [track_y $side $::track($::string_name($letter))]
        stub [lindex $units [expr {$k - 1}]] $side $y
        stub [lindex $units $k] $side $y
        hwire $y [unit_x [lindex $units [expr {$k - 1}]]] [unit_x [lindex $units $k]]
    }
    set side [expr {$count % 2 ? $other : $first_side}]
    outer_pin $last $side [unit_x [lindex $units end]]
    stub [lindex $units end] $side [track_y $side $::track($last)]
}

string_chain M increasing VDD PA bottom
string_chain m decreasing VDD PB bottom
string_chain S increasing SA VSS top
string_chain s decreasing SB VSS top
string_chain N increasing SBN VSS top
string_chain X increasing VCN NB top

# dummies shorted to the guard ring and VSS
foreach index [lsearch -all $order D] {
    set x [unit_x $index]
    rect metal1 [expr {$x - 0.6}] -0.145 [expr {$x + 0.6}] 52.535
    mcon $x 52.39
    mcon $x 0.0
    outer_pin VSS top $x
    stub $index top [track_y top $track(VSS)]
}

# RISERS
# Nets that reach more than one region climb a metal3 riser left of the rows. The nets
# that leave the resistor strings run along their track to the riser, up on metal2 past
# the tracks, and join the riser at y = 71.5.
array set riser_x {
    VDD -2 VSS -3 SA -4 SB -5 SBN -6 NB -7 VCN -8 PA -9 PB -10 CS -11 N7 -12 MA -13 MB -14
    OUT -15 ENB -16
}
set join_y 71.5
foreach net [array names outer] {
    set x $riser_x($net)
    foreach pin $outer($net) {
        lassign $pin side stub_x
        set y [track_y $side $track($net)]
        hwire $y $stub_x $x
    }
    set y [track_y $side $track($net)]
    via2 $x $y
    vwire $x $y $join_y
    via2 $x $join_y
    set riser_low($net) $join_y
}

foreach net [array names riser_x] {
    set x $riser_x($net)
    set ys {}
    if {[info exists riser_low($net)]} {
        lappend ys $riser_low($net)
    }
    foreach region {n c p} {
        if {[info exists bus_x($region,$net)]} {
            lappend bus_x($region,$net) $x
            lappend ys $bus_y($region,$net)
            via2 $x $bus_y($region,$net)
        }
    }
    if {[llength $ys] > 1} {
        riser $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# MILLER CAPACITOR
# Right of the PMOS row: metal4 top plate on MB, metal3 bottom plate on CF. MB reaches the
# top plate on metal4 from the end of its PMOS bus, CF climbs on metal3 from its NMOS bus.
# The MA bus runs as far as the MB bus, so the two mirror nodes carry the same wiring.
set cap_x 130.0
set cap_y 143.0
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 53 l 53 wmax 53 lmax 53]
box values [format %.3fum $cap_x] [format %.3fum $cap_y] [format %.3fum $cap_x] [format %.3fum $cap_y]
getcell $cap_cell child 0 0 parent [format %.3fum $cap_x] [format %.3fum $cap_y]
identify XCC
set plate_left [expr {$cap_x - 27.43}]
set stack_x [expr {$plate_left - 4.0}]
lappend bus_x(p,MB) $stack_x
lappend bus_x(p,MA) $stack_x
via2 $stack_x $bus_y(p,MB)
via3 $stack_x $bus_y(p,MB)
rect metal4 $stack_x [expr {$bus_y(p,MB) - 0.5}] [expr {$plate_left + 2.0}] [expr {$bus_y(p,MB) + 0.5}]
via2 $stack_x $bus_y(p,MA)
via3 $stack_x $bus_y(p,MA)
rect metal4 $stack_x [expr {$bus_y(p,MA) - 0.5}] [expr {$plate_left - 1.0}] [expr {$bus_y(p,MA) + 0.5}]

# The top plate's edge adds to MB's capacitance to the substrate, so the MA channel bus
# runs on below the capacitor, where it sees the substrate alone.
lappend bus_x(c,MA) [expr {$plate_left + 50.0}]
set cf_x [expr {$plate_left - 2.0}]
lappend bus_x(n,CF) $cf_x
via2 $cf_x $bus_y(n,CF)
riser $cf_x $bus_y(n,CF) 125.0
hwire 125.0 $cf_x [expr {$plate_left + 0.5}]

# BUSES
foreach key [array names bus_x] {
    hbus $bus_y($key) [tcl::mathfunc::min {*}$bus_x($key)] [tcl::mathfunc::max {*}$bus_x($key)]
}

# LABELS
proc bus_pin {name region {x {}}} {
    if {$x eq ""} {
        set x [tcl::mathfunc::min {*}$::bus_x($region,$name)]
    }
    pin $name metal2 $x $::bus_y($region,$name)
}
bus_pin VDD p
bus_pin VSS n
bus_pin EN c
pin INP metal1 $pair_x $gate_y
pin INM metal2 $pair_x $inm_y
bus_pin OUT n
bus_pin VPT c
rect metal1 -21.25 80.75 -20.75 81.25
pin VG metal1 -21.0 81.0
bus_pin LOADA n
bus_pin LOADB n
rect metal1 -21.25 78.75 -20.75 79.25
pin CMPMODE metal1 -21.0 79.0
bus_pin CMPMODE_B c
bus_pin EQ c
bus_pin EQ_B c

foreach net {CS VT NB VCN N7 MA MB CF ENB SA SB SBN PA PB} {
    foreach region {n c p} {
        if {[info exists bus_x($region,$net)]} {
            pin $net metal2 [tcl::mathfunc::min {*}$bus_x($region,$net)] $bus_y($region,$net) 0
            break
        }
    }
}

# WRITE
select top cell
writeall force
gds write err_amp
quit -noprompt
