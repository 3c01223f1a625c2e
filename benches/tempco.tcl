# Box tempco with the code that the chip's own controller finds at 27 C.
# One transient calibrates the chip at 27 C. The same netlist then holds that code, with the clock
# stopped, and each temperature is an operating point solved from the nodes of the one before.
set script_name tempco
source [file join [file dirname [info script]] wrdata.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)

source [file join [file dirname [info script]] chip_runs.tcl]

# DECK
# The calibration run restores the analog trtol of 7, which ngspice cuts to 1 for XSPICE devices.
# It finds the same code, and its output moves by less than 0.0001%.
set common [chip_deck "watrim tempco run" $root]

# CALIBRATION AT 27 C
# Every node is kept from 101 us on, so that the last point seeds the operating points below.
set calibrate [join [list $common \
    ".param force=0 code=0 clkon=1" \
    ".control" \
    "set num_threads=1" \
    "set xtrtol=7" \
    "option temp=27" \
    "tran 100n 111u 101u uic" \
    "meas tran ready_v find v(ready) at=110u" \
    "meas tran isrc1 avg i(vsrc1) from=101u to=110u" \
    "meas tran ina_avg avg v(xana.ina) from=101u to=110u" \
    "meas tran inb_avg avg v(xana.inb) from=101u to=110u" \
    "meas tran d0v find v(d0) at=110u" \
    "meas tran d1v find v(d1) at=110u" \
    "meas tran d2v find v(d2) at=110u" \
    "meas tran d3v find v(d3) at=110u" \
    "meas tran d4v find v(d4) at=110u" \
    "meas tran d5v find v(d5) at=110u" \
    "let half = $env(SIGNOFF_VDD)/2" \
    "let code = (d0v gt half) + 2*(d1v gt half) + 4*(d2v gt half) + 8*(d3v gt half) + 16*(d4v gt half) + 32*(d5v gt half)" \
    "let offset_27c_mv = 1000*(inb_avg - ina_avg)" \
    "print code ready_v isrc1 offset_27c_mv" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata [file join $dir nodes_calibrate.dat] all" \
    "quit" \
    ".endc" \
    ".end" ""] "\n"]
set found [run_deck calibrate $calibrate]
foreach key {code ready_v isrc1 offset_27c_mv} {
    if {![dict exists $found $key]} {
        fail "the calibration run printed no $key"
    }
}
if {[dict get $found ready_v] < $env(SIGNOFF_VDD) / 2} {
    fail "READY is low at the end of the calibration run"
}
set code [expr {int(round([dict get $found code]))}]

# TEMPERATURE WALK WITH THE CODE HELD
set points {-40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85}
set outputs {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2}
set walk [held_code_walk $common $code $points [nodesets_in [file join $dir nodes_calibrate.dat]]]
set lines [list " temperature [join $outputs " "]"]
foreach point $points {
    lappend lines [join [concat $point [lmap output $outputs {dict get $walk $point $output}]] " "]
}
spit [file join $dir tempco.dat] "[join $lines "\n"]\n"

# SAME SAMPLE
# At 27 C the held code must give the calibration run's own current, which it does only when
# both runs drew the same mismatch.
lassign [read_table [file join $dir tempco.dat]] names rows
set held {}
foreach row $rows {
    if {[lindex $row 0] == 27} {
        set held [lindex $row 1]
    }
}
if {$held eq ""} {
    fail "tempco.dat has no 27 C row"
}
set calibrated [dict get $found isrc1]
set same_sample_pct [expr {100.0 * abs($held - $calibrated) / abs($calibrated)}]

# REPORT
puts "code = $code"
puts "offset_27c_mv = [dict get $found offset_27c_mv]"
puts [format "same_sample_pct = %.4g" $same_sample_pct]
if {[catch {exec tclsh [file join $root benches tempco_box.tcl]} box]} {
    fail "box method: $box"
}
puts $box
