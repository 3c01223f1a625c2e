# Box tempco with the code that the chip's own controller finds at 27 C.
# The first ngspice run calibrates the chip at 27 C; the second holds that code in the same
# netlist, with the clock stopped, and steps the temperature. d_cosim allows one transient a
# process, so the two runs are two processes.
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
# It finds the same code, and its output moves by less than 0.0001%. The steps keep 1, because at
# 7 the box figure moved by up to 0.012 ppm/C.
set common [chip_deck "watrim tempco run" $root]

# CALIBRATION AT 27 C
set calibrate [join [list $common \
    ".param force=0 code=0 clkon=1" \
    ".control" \
    "set num_threads=1" \
    "set xtrtol=7" \
    "option temp=27" \
    "save i(vsrc1) v(ready) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) xana.ina xana.inb" \
    "tran 100n 120u uic" \
    "meas tran ready_v find v(ready) at=119u" \
    "meas tran isrc1 avg i(vsrc1) from=110u to=119u" \
    "meas tran ina_avg avg xana.ina from=110u to=119u" \
    "meas tran inb_avg avg xana.inb from=110u to=119u" \
    "meas tran d0v find v(d0) at=119u" \
    "meas tran d1v find v(d1) at=119u" \
    "meas tran d2v find v(d2) at=119u" \
    "meas tran d3v find v(d3) at=119u" \
    "meas tran d4v find v(d4) at=119u" \
    "meas tran d5v find v(d5) at=119u" \
    "let half = $env(SIGNOFF_VDD)/2" \
    "let code = (d0v gt half) + 2*(d1v gt half) + 4*(d2v gt half) + 8*(d3v gt half) + 16*(d4v gt half) + 32*(d5v gt half)" \
    "let offset_27c_mv = 1000*(inb_avg - ina_avg)" \
    "print code ready_v isrc1 offset_27c_mv" \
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

# TEMPERATURE STEPS WITH THE CODE HELD
set points {-40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85}
set count [llength $points]
set steps [list $common ".param force=1 code=$code clkon=0" ".control" "set num_threads=1" \
    "save i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsnk1) i(vsnk2)" \
    "setplot new" "set table = \$curplot" "let temperature = vector($count)"]
foreach output {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2} {
    lappend steps "let $output = vector($count)"
}
# Each point powers up from zero with the code held: the supply ramps over 10 us, EN rises at
# 10 us and the output is within 0.001% by 30 us at tt. Where the output still moves by more than
# 0.01% over the last 5 us of a 40 us window (slow samples at ss), that point is run again over
# 100 us; a point that has not settled even then fails the bench.
lappend steps "let drift = vector($count)" "let windows_long = 0"
lappend steps "let k = 0" "foreach point $points" "  option temp=\$point" "  tran 100n 40u uic" \
    "  meas tran early find i(vsrc1) at=35u" "  meas tran late find i(vsrc1) at=39.9u" \
    "  let span = 40" \
    "  if abs(late - early) gt 1e-4 * abs(late)" "    tran 100n 100u uic" \
    "    meas tran early find i(vsrc1) at=95u" "    meas tran late find i(vsrc1) at=99.9u" \
    "    let span = 100" "  end" \
    "  set run = \$curplot" "  setplot \$table" "  let last = length({\$run}.time) - 1" \
    "  let drift\[k\] = abs({\$run}.late - {\$run}.early) / abs({\$run}.late)" \
    "  let windows_long = windows_long + ({\$run}.span gt 50)" \
    "  let temperature\[k\] = \$point"
foreach output {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2} source {vsrc1 vsrc2 vsrc3 vsrc4 vsnk1 vsnk2} {
    lappend steps "  let $output\[k\] = {\$run}.i($source)\[last\]"
}
lappend steps "  let k = k + 1" "end" "let drift_max = vecmax(drift)" \
    "print drift_max windows_long" "setscale temperature" "set wr_singlescale" "set wr_vecnames" \
    "wrdata [file join $dir tempco.dat] isrc1 isrc2 isrc3 isrc4 isnk1 isnk2" "quit" ".endc" ".end" ""
set settled [run_deck steps [join $steps "\n"]]
foreach key {drift_max windows_long} {
    if {![dict exists $settled $key]} {
        fail "the temperature steps printed no $key"
    }
}
if {[dict get $settled drift_max] > 1e-4} {
    fail "the output still moved by [dict get $settled drift_max] of itself over the last 5 us of a 100 us step"
}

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
puts "windows_long = [expr {int(round([dict get $settled windows_long]))}]"
if {[catch {exec tclsh [file join $root benches tempco_box.tcl]} box]} {
    fail "box method: $box"
}
puts $box
