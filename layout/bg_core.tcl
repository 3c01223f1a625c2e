# DRAWING PROCEDURES
# Every coordinate is in um on the 5 nm grid.
proc um {value} {return [format %.3fum $value]}

source [file join [file dirname [info script]] contacts.tcl]

# wires are 0.5 um wide, horizontal on metal3 and vertical on metal2
proc hwire {y x0 x1} {rect metal3 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]}
proc vwire {x y0 y1} {rect metal2 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.25}] [expr {$x + 0.25}] [expr {max($y0, $y1) + 0.25}]}

proc place {device name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

proc pin {name layer x y {index 0}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    if {$index > 0} {port make $index}
}

# Start from the empty startup cell, so that an old bg_core.mag in the folder is never read.
snap internal
cellname rename (UNNAMED) bg_core

# RESISTOR ROW
# 56 units of res_high_po_2p85 with a dummy at each end. Letters: a R2A1, A R2A2,
# b R2B1, B R2B2, R R1, D dummy. The right half mirrors the left with a and b
# (A and B) exchanged, which puts every string's centroid within 0.06 of a pitch
# from the centre, so both tap ratios and R2/R1 see almost no linear gradient.
set order [split "DAbBaABAbBaABABbBaAaBAbBaABRRABbAaBAbBbAaABABbAaBABbAaBD" ""]
set pitch 3.33
set unit0 1.99
set pad(top) 50.74
set pad(bottom) 1.65
place sky130_fd_pr__res_high_po_2p85 rrow 0 0 l 47.1 nx [llength $order]
proc unit_x {index} {return [expr {$::unit0 + $index * $::pitch}]}

# risers between the row's stubs
proc slot {x} {return [expr {$::unit0 + (floor(($x - $::unit0) / $::pitch + 1e-6) + 0.5) * $::pitch}]}

# Track y for each side; string nets take the inner tracks, the block's nets the outer ones.
proc track_y {side index} {
    if {$side eq "top"} {return [expr {54.2 + 1.2 * $index}]}
    return [expr {-2.0 - 1.2 * $index}]
}
array set string_name {a R2A1 A R2A2 b R2B1 B R2B2 R R1}
array set track {R2A1 0 R2A2 1 R2B1 2 R2B2 3 R1 4 E2 4 A 5 B 6 VSS 7 INA 5 INB 5}

proc stub {index side y} {
    set x [unit_x $index]
    via1 $x $::pad($side)
    vwire $x $::pad($side) $y
    via2 $x $y
}

# nets that leave the strings, drawn once every pin is known
array set outer {}
proc outer_pin {net side x} {lappend ::outer($net) $x; set ::outer_side($net) $side}

# Series strings: each unit alternates its ends, so the internal nets of one string
# never overlap on a side and share that side's track.
proc string_chain {letter direction first last first_side} {
    set units {}
    foreach index [lsearch -all $::order $letter] {lappend units $index}
    set units [lsort -integer -$direction $units]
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

string_chain a decreasing A INA top
string_chain A increasing INA VSS bottom
string_chain b increasing B INB top
string_chain B decreasing INB VSS bottom
string_chain R increasing B E2 top

# dummies: both ends and the guard ring to VSS
foreach index [lsearch -all $order D] {
    set x [unit_x $index]
    rect metal1 [expr {$x - 0.6}] -0.145 [expr {$x + 0.6}] 52.535
    mcon $x 52.39
    mcon $x 0.0
    outer_pin VSS top $x
    stub $index top [track_y top $track(VSS)]
}

# PNP ARRAY
# 5 x 5 cells at the kit's 6.44 um pitch: Q1 in the centre, Q2 around it, dummies outside.
set pnp_x 40.0
set pnp_y 64.0
set pnp_pitch 6.44
proc pnp_centre {column row} {
    return [list [expr {$::pnp_x + $column * $::pnp_pitch + 3.35}] [expr {$::pnp_y + $row * $::pnp_pitch + 3.35}]]
}
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$pnp_x + $column * $pnp_pitch}]
        set y [expr {$pnp_y + $row * $pnp_pitch}]
        place sky130_fd_pr__pnp_05v5_W3p40L3p40 q_${column}_${row} $x $y

        # base to collector ring on local interconnect
        rect locali [expr {$x + 0.55}] [expr {$y + 3.0}] [expr {$x + 1.0}] [expr {$y + 3.7}]
        set inner [expr {$column > 0 && $column < 4 && $row > 0 && $row < 4}]
        if {!$inner} {
            rect locali [expr {$x + 1.2}] [expr {$y + 3.0}] [expr {$x + 1.7}] [expr {$y + 3.7}]
        } elseif {$column != 2 || $row != 2} {
            via1 {*}[pnp_centre $column $row]
        }
    }
}

# E2 ring through the eight Q2 emitters
lassign [pnp_centre 1 1] e2_left e2_bottom
lassign [pnp_centre 3 3] e2_right e2_top
rect metal2 [expr {$e2_left - 0.25}] [expr {$e2_bottom - 0.25}] [expr {$e2_right + 0.25}] [expr {$e2_bottom + 0.25}]
rect metal2 [expr {$e2_left - 0.25}] [expr {$e2_top - 0.25}] [expr {$e2_right + 0.25}] [expr {$e2_top + 0.25}]
rect metal2 [expr {$e2_left - 0.25}] [expr {$e2_bottom - 0.25}] [expr {$e2_left + 0.25}] [expr {$e2_top + 0.25}]
rect metal2 [expr {$e2_right - 0.25}] [expr {$e2_bottom - 0.25}] [expr {$e2_right + 0.25}] [expr {$e2_top + 0.25}]
set x [slot $e2_left]
rect metal2 [expr {min($x, $e2_left) - 0.25}] [expr {$e2_bottom - 0.25}] [expr {max($x, $e2_left) + 0.25}] [expr {$e2_bottom + 0.25}]
vwire $x $e2_bottom [track_y top $track(E2)]
via2 $x [track_y top $track(E2)]
outer_pin E2 top $x

# Q1 emitter leaves on metal3 over the E2 ring
lassign [pnp_centre 2 2] q1_x q1_y
lassign [pnp_centre 2 0] dummy_x dummy_y
via1 $q1_x $q1_y
vwire $q1_x $q1_y [expr {$q1_y + 0.8}]
via2 $q1_x [expr {$q1_y + 0.8}]
rect metal3 [expr {$q1_x - 0.25}] $dummy_y [expr {$q1_x + 0.25}] [expr {$q1_y + 0.8}]
set x [slot [expr {$q1_x + 2.0}]]
hwire $dummy_y $q1_x $x
via2 $x $dummy_y
vwire $x $dummy_y [track_y top $track(A)]
via2 $x [track_y top $track(A)]
outer_pin A top $x

# collector ring to VSS along the bottom edge
set ring_y [expr {$pnp_y + 0.38}]
for {set column 0} {$column < 5} {incr column} {
    lassign [pnp_centre $column 0] x
    mcon $x $ring_y
}
set x [slot [expr {$pnp_x + 4 * $pnp_pitch + 2.0}]]
rect metal1 [expr {$pnp_x + 3.0}] [expr {$ring_y - 0.145}] [expr {max($x + 0.22, $pnp_x + 4 * $pnp_pitch + 3.7)}] [expr {$ring_y + 0.145}]
via1 $x $ring_y
vwire $x $ring_y [track_y top $track(VSS)]
via2 $x [track_y top $track(VSS)]
outer_pin VSS top $x

# MIRROR
# MC1 | M1 M2 M2 M1 | MC2, 25 um fingers sharing guard-ring edges. Strips of the
# middle device from left to right: DA VDD DB VDD DA.
set mos_y 69.0
set mos_x 95.0
set finger_w 25.0
set cas_width 6.3
set mirror_width 34.3
place sky130_fd_pr__pfet_01v8_lvt mc1 $mos_x $mos_y w $finger_w l 1 nf 4 botc 0
place sky130_fd_pr__pfet_01v8 mirror [expr {$mos_x + $cas_width}] $mos_y w $finger_w l 8 nf 4 botc 0
place sky130_fd_pr__pfet_01v8_lvt mc2 [expr {$mos_x + $cas_width + $mirror_width}] $mos_y w $finger_w l 1 nf 4 botc 0

set mos_cy [expr {$mos_y + 13.155}]
set strap_y [expr {$mos_cy + $finger_w / 2 + 0.14}]
array set bus [list VDD [expr {$mos_y - 1.0}] DA [expr {$mos_y - 2.2}] DB [expr {$mos_y - 3.4}] A [expr {$mos_y - 4.6}] B [expr {$mos_y - 4.6}]]

# strip to bus, with a tap on the guard ring where the strip is VDD
proc strip {x net} {
    rect metal1 [expr {$x - 0.115}] $::bus($net) [expr {$x + 0.115}] [expr {$::mos_cy - 12.0}]
    via1 $x $::bus($net)
    if {$net eq "VDD"} {mcon $x $::mos_y}
    lappend ::bus_x($net) $x
}
proc device_strips {centre pitch nets} {
    set count [llength $nets]
    for {set k 0} {$k < $count} {incr k} {
        strip [expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}] [lindex $nets $k]
    }
}
set mc1_cx [expr {$mos_x + $cas_width / 2}]
set mirror_cx [expr {$mos_x + $cas_width + $mirror_width / 2}]
set mc2_cx [expr {$mos_x + 1.5 * $cas_width + $mirror_width}]
device_strips $mc1_cx 1.29 {DA A DA A DA}
device_strips $mirror_cx 8.29 {DA VDD DB VDD DA}
device_strips $mc2_cx 1.29 {DB B DB B DB}

foreach net {VDD DA DB A B} {
    set xs [lsort -real $bus_x($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$bus($net) - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$bus($net) + 0.25}]
}

# A and B down to the row's tracks
foreach net {A B} centre [list $mc1_cx $mc2_cx] {
    set x [slot $centre]
    set y [track_y top $track($net)]
    rect metal2 [expr {$x - 0.25}] [expr {$bus($net) - 0.25}] [expr {[lindex [lsort -real $bus_x($net)] 0] + 0.25}] [expr {$bus($net) + 0.25}]
    vwire $x $bus($net) $y
    via2 $x $y
    outer_pin $net top $x
}

# gate straps
foreach centre [list $mc1_cx $mirror_cx $mc2_cx] half {2.6 16.4 2.6} {
    rect metal1 [expr {$centre - $half}] [expr {$strap_y - 0.115}] [expr {$centre + $half}] [expr {$strap_y + 0.115}]
}

# VCP joins the cascode gates over the top
set vcp_y [expr {$mos_y + 2 * 13.155 + 4.0}]
foreach centre [list $mc1_cx $mc2_cx] {
    set x [expr {$centre + 0.645}]
    via1 $x $strap_y
    vwire $x $strap_y $vcp_y
    via2 $x $vcp_y
}
hwire $vcp_y [expr {$mc1_cx + 0.645}] [expr {$mc2_cx + 0.645}]

# power-down switch on the mirror's top ring edge: drain to the VG strap, source to the ring
set mpd_y [expr {$mos_y + 2 * 13.155}]
place sky130_fd_pr__pfet_01v8 mpd [expr {$mirror_cx - 1.715}] $mpd_y w 0.42 l 2 nf 1 botc 0
set mpd_source [expr {$mirror_cx - 1.145}]
set mpd_drain [expr {$mirror_cx + 1.145}]
rect metal1 [expr {$mpd_source - 0.115}] [expr {$mpd_y - 0.1}] [expr {$mpd_source + 0.115}] [expr {$mpd_y + 0.9}]
mcon $mpd_source $mpd_y
rect metal1 [expr {$mpd_drain - 0.115}] $strap_y [expr {$mpd_drain + 0.115}] [expr {$mpd_y + 0.9}]

# OUTER NETS
foreach net [array names outer] {
    set xs [lsort -real $outer($net)]
    hwire [track_y $outer_side($net) $track($net)] [lindex $xs 0] [lindex $xs end]
}

# INA and INB leave at the bottom edge, mirrored, halfway between their two units
set bottom_y [expr {[track_y bottom $track(INA)] - 1.5}]
foreach net {INA INB} {
    set xs [lsort -real $outer($net)]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    set y [track_y bottom $track($net)]
    via2 $x $y
    vwire $x $y $bottom_y
    set pin_x($net) $x
}

# LABELS
pin VDD metal2 [lindex $bus_x(VDD) 0] $bus(VDD) 1
pin VSS metal3 [unit_x 0] [track_y top $track(VSS)] 2
pin EN metal1 $mirror_cx [expr {$mpd_y + 1.215}] 3
pin VG metal1 [expr {$mirror_cx - 10.0}] $strap_y 4
pin VCP metal3 $mirror_cx $vcp_y 5
pin INA metal2 $pin_x(INA) $bottom_y 6
pin INB metal2 $pin_x(INB) $bottom_y 7
pin A metal2 [lindex $bus_x(A) 0] $bus(A) 8
pin DA metal2 [lindex $bus_x(DA) 0] $bus(DA)
pin DB metal2 [lindex $bus_x(DB) end] $bus(DB)
pin B metal2 [lindex $bus_x(B) end] $bus(B)
pin E2 metal2 $e2_left $e2_bottom

# OUTPUT
select top cell
writeall force
gds write bg_core
quit -noprompt
