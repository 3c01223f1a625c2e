# The controller through d_cosim against the Verilog-A model, one ngspice process a case,
# because the Verilator library keeps its state in static memory.
set script_name ctrl
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] ctrl_check.tcl]
source [file join [file dirname [info script]] chip_runs.tcl]

set root [pwd]
set library [file join $root build ctrl watrim_ctrl.so]
if {![file exists $library]} {
    fail "no $library: run make ctrl"
}
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build ctrl_bench]}]
file mkdir $dir
set vdd 1.8

compile_model $root

# CASES
# Offsets in mV that put the null of the second pass near the centre of each code, with the
# model's default parameters at 27 C. The ends lie well beyond the trim range, so they clamp.
set offsets {
    33.00 25.09 23.96 23.09 22.27 21.22 20.36 19.55 18.55 17.74 16.93 15.99 15.19 14.34 13.50 12.71
    11.80 10.97 10.20 9.39 8.61 7.78 6.97 6.21 5.48 4.71 3.87 3.10 2.31 1.53 0.77 -0.01
    -0.77 -1.54 -2.30 -3.08 -3.82 -4.58 -5.46 -6.24 -7.00 -7.89 -8.68 -9.44 -10.35 -11.29 -12.08 -12.74
    -13.72 -15.06 -16.30 -17.39 -18.26 -18.88 -19.48 -20.08 -20.65 -21.21 -21.76 -22.30 -22.81 -23.32 -23.83 -28.00
}

# Times in us. enable lists the edges of EN, which starts low. Inside each window of clock the
# clock rises at every odd half microsecond and falls at every whole one, and between windows it
# keeps its level.
set cases {}
# With EN rising at 2 us, the first search runs from 12.5 to 32.5 us, the second from 39.5 to
# 55.5 us, and READY rises at 56.5 us. The drops and stops below land mid-search.
for {set code 0} {$code < 64} {incr code} {
    lappend cases [dict create name code$code vos [lindex $offsets $code] enable {2.0} \
        clock {{0 91}} length 91 expect {ready 1}]
}
lappend cases [dict create name restart_first vos [lindex $offsets 40] enable {2.0 22.2 25.2} \
    clock {{0 101}} length 101 expect {ready 1 drop 1}]
lappend cases [dict create name restart_second vos [lindex $offsets 20] enable {2.0 49.2 54.2} \
    clock {{0 131}} length 131 expect {ready 1 drop 1}]
lappend cases [dict create name clock_pause vos [lindex $offsets 27] enable {2.0} \
    clock {{0 26.2} {56 121}} length 121 expect {ready 1 stop 1}]
lappend cases [dict create name clock_stuck_high vos [lindex $offsets 36] enable {2.0} \
    clock {{0 48.7}} length 91 expect {ready 0 stop 1}]

# DECK
proc pwl {points} {
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 8} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 7}]] " "]"
    }
    return "pwl(\n[join $lines "\n"])"
}

# 2 ns edges
proc edges_to_pwl {times high} {
    set points [list 0 0]
    set level 0
    foreach time [lsort -real $times] {
        set next [expr {$level ? 0 : $high}]
        lappend points [format %.4fu $time] $level [format %.4fu [expr {$time + 0.002}]] $next
        set level $next
    }
    pwl $points
}

proc clock_edges {windows length} {
    set times {}
    set level 0
    for {set half 1} {$half <= 2 * $length} {incr half} {
        set time [expr {$half / 2.0}]
        foreach window $windows {
            lassign $window from to
            if {$time >= $from && $time < $to && $level != $half % 2} {
                lappend times $time
                set level [expr {$half % 2}]
                break
            }
        }
    }
    return $times
}

proc deck {case data} {
    global dir library vdd ctrl_columns
    set probes [lrange $ctrl_columns 1 end]
    join [list \
        "* watrim controller against the model: [dict get $case name]" \
        ".temp 27" \
        "vdd vdd 0 $vdd" \
        "vvos vos 0 [dict get $case vos]m" \
        "" \
        "* CLOCK AND ENABLE" \
        "vclk clk_source 0 [edges_to_pwl [clock_edges [dict get $case clock] [dict get $case length]] $vdd]" \
        "rclk clk_source clk 1k" \
        "cclk clk 0 20f" \
        "ven en_source 0 [edges_to_pwl [dict get $case enable] $vdd]" \
        "ren en_source en 1k" \
        "cen en 0 20f" \
        "" \
        "* PLANT" \
        "nplant vdd 0 en d0 d1 d2 d3 d4 d5 cmpmode vos iheld src snk cmp icore vnet watrim_plant" \
        ".model watrim_plant watrim_model" \
        "vsrc src 0 0.8" \
        "vsnk snk 0 1.0" \
        "* The DAC unit's current is held as VG is. The switch's negative threshold closes it while HOLD is low." \
        "shold icore iheld 0 hold hold_switch" \
        ".model hold_switch sw vt=[expr {-$vdd / 2}] vh=0.05 ron=10 roff=1e12" \
        "cheld iheld 0 1n" \
        "bcore_ok core_ok 0 v = $vdd * 0.5 * (1 + tanh((v(icore) - 5) / 0.2))" \
        "" \
        "* CONTROLLER" \
        "* d_cosim takes each vector MSB first, as in spice/watrim_logic.spice. The node EQ is" \
        "* named equal here, because eq is an operator in ngspice's vector expressions." \
        "aen \[en\] \[en_d\] to_logic" \
        "aclk \[clk\] \[clk_d\] to_logic" \
        "acmp \[cmp\] \[cmp_d\] to_logic" \
        "acore_ok \[core_ok\] \[core_ok_d\] to_logic" \
        "actrl \[core_ok_d cmp_d en_d clk_d\]" \
        "+ \[ready_d d5_d d4_d d3_d d2_d d1_d d0_d eq_d cmpmode_d tie_d hold_d\] controller" \
        "aout \[hold_d tie_d cmpmode_d eq_d d0_d d1_d d2_d d3_d d4_d d5_d ready_d\]" \
        "+ \[hold tie cmpmode equal d0 d1 d2 d3 d4 d5 ready\] to_analog" \
        ".model to_logic adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=50p fall_delay=50p" \
        ".model to_analog dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] input_load=1f t_rise=100p t_fall=100p" \
        ".model controller d_cosim simulation=\"$library\" delay=200p" \
        "" \
        ".control" \
        "set num_threads=1" \
        "pre_osdi [file join $dir watrim.osdi]" \
        "tran 50n [dict get $case length]u" \
        "linearize $probes" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $data $probes" \
        "quit" \
        ".endc" \
        ".end" ""] "\n"
}

# RUN
# One ngspice at a time: the cases are short, and the machine's cores are shared.
set failures 0
set codes {}
set trial_clocks {}
foreach case $cases {
    set name [dict get $case name]
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set data [file join $dir $name.dat]
    file delete $data
    set channel [open $path w]
    puts -nonewline $channel [deck $case $data]
    close $channel

    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice $name: $message"
    }
    # d_cosim warns of an impossible delay once, at the library's first outputs. Any other
    # message, such as a library that failed to load, fails the bench.
    foreach line [split [slurp $log] "\n"] {
        if {[regexp -nocase {error|fatal|cannot|failed|aborted|too small|no such|not found} $line]
            || ([string match *Message:* $line] && ![string match "*output scheduled with impossible delay*" $line])} {
            fail "ngspice $name: $line"
        }
    }
    if {[catch {
        lassign [ctrl_read $data] names rows
        set result [ctrl_judge [ctrl_decode $names $rows $vdd] [dict get $case expect]]
    } message]} {
        fail "$name: $message"
    }

    set misses [dict get $result misses]
    incr failures [llength $misses]
    if {[dict get $result checked] ne ""} {
        dict set codes [dict get $result checked] 1
    }
    set clocks [dict get $result clocks]
    lappend trial_clocks $clocks
    set line [format "%-18s vos %7.2f mV  final %2d" $name [dict get $case vos] [dict get $result final]]
    if {[dict get $result expected] ne ""} {
        append line [format "  model %2d" [dict get $result expected]]
    }
    append line "  clocks [join [lmap pass $clocks {join $pass ""}] /]"
    if {[llength $misses]} {
        append line "  MISS"
    }
    puts $line
    foreach miss $misses {
        puts "    $miss"
    }
}

if {[catch {ctrl_clock_counts $trial_clocks} counts]} {
    fail $counts
}
puts "failures = $failures"
puts "codes_checked = [dict size $codes]"
# Each distinct count gets its own line, because signoff judges every value printed under a name.
foreach count $counts {
    puts "trial_clocks = $count"
}
