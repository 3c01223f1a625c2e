# Datasheet curves from the run folders of one sign-off run and one yield run, drawn with gnuplot.
#   tclsh doc/plots/plots.tcl ?spec folder? ?yield folder? ?run name?
set script_name plots
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches wrdata.tcl]

set spec [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff watrim spec]}]
set yield [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build yield]}]
set run [expr {$argc > 2 ? [lindex $argv 2] : "signoff run of the working copy"}]
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on PATH (make plots installs it)"
}
set work [file join $root build plots]
file mkdir $work
set corners {tt ss_cold ff_hot}
set titles {tt "tt, 1.8 V, 27 C" ss_cold "ss, 1.62 V, -40 C" ff_hot "ff, 1.98 V, 85 C"}
set swept {tt "tt, 1.8 V" ss_cold "ss, 1.62 V, high R" ff_hot "ff, 1.98 V, low R"}

# Writes rows of numbers for gnuplot and returns the path.
proc table {name rows} {
    set path [file join $::work $name.dat]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Each picture names its source and run in a line at the bottom.
proc plot {name source script} {
    set path [file join $::work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 760,460 font 'Sans,10'"
    puts $channel "set output '[file join $::here $name.png]'"
    puts $channel "set grid"
    puts $channel "set key outside right top"
    puts $channel "set bmargin 5"
    puts $channel "set label 99 '$source; $::run' at screen 0.01,0.025 font ',8' noenhanced"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $name: $message"
    }
}

# OUTPUT AGAINST TEMPERATURE
# The tempco bench's runs: the code found at 27 C held, every output, three corners.
set lines {}
foreach corner $corners {
    set data [read_table [file join $spec tempco $corner tempco.dat]]
    set path [table tempco_$corner [lmap t [column $data temperature] i [column $data isrc1] {list $t [expr {1e6 * $i}]}]]
    lappend lines "'$path' using 1:2 with linespoints title '[dict get $swept $corner]'"
}
plot iout_temperature "extracted core, amplifier and DAC, tempco bench" "set title 'SRC1 against temperature, code found at 27 C held'
set xlabel 'temperature (C)'
set ylabel 'output current (uA)'
plot [join $lines ", "]"

# MODEL AGAINST THE CHIP
set chip [read_table [file join $spec model tt chip.dat]]
set model [read_table [file join $spec model tt model.dat]]
set chip_path [table model_chip [lmap t [column $chip temperature] i [column $chip isrc] {list $t [expr {1e6 * $i}]}]]
set model_path [table model_model [lmap t [column $model temperature] i [column $model isrc] {list $t [expr {1e6 * $i}]}]]
set agreement [read_figures [file join $spec model tt command.log]]
if {![dict exists $agreement iout_error_pct]} {
    fail "the model run printed no iout_error_pct"
}
plot model_agreement "model bench, chip extracted as in the sign-off run" "set title 'SRC1 at code 32, tt: model against the chip, worst difference [dict get $agreement iout_error_pct]%'
set xlabel 'temperature (C)'
set ylabel 'output current (uA)'
plot '$chip_path' using 1:2 with points pointtype 7 title 'chip, transistors', '$model_path' using 1:2 with lines title 'model'"

# OUTPUT AGAINST SUPPLY AND OUTPUT VOLTAGE
# The line bench holds each supply for 30 us, the outputs first at the low end of their range and
# then at the high end; each level is read 0.5 us before it ends.
set lines {}
foreach corner $corners {
    set data [read_table [file join $spec line $corner line.dat]]
    set times [column $data time]
    set columns [lmap name {v(vdd) v(srcv) i(vsrc1) v(snkv) i(vsnk1)} {column $data $name}]
    set low {}
    set high {}
    for {set window 1} {$window <= 6} {incr window} {
        set at [expr {50e-6 + $window * 15e-6 - 0.5e-6}]
        set index [lsearch -sorted -real -bisect $times $at]
        if {$index < 0} {
            fail "line.dat at $corner ends before $at s"
        }
        lassign [lmap values $columns {lindex $values $index}] vdd vsrc isrc vsnk isnk
        lappend [expr {$window % 2 ? "low" : "high"}] [list $vdd [expr {1e6 * $isrc}] [expr {-1e6 * $isnk}]]
    }
    set low_path [table line_low_$corner $low]
    set high_path [table line_high_$corner $high]
    set title [dict get $titles $corner]
    lappend lines "'$low_path' using 1:2 with linespoints title 'SRC1 at 0.3 V, $title'" \
        "'$high_path' using 1:2 with linespoints title 'SRC1 at VDD - 0.5 V, $title'"
}
plot iout_supply "extracted core, amplifier and DAC, line bench" "set title 'SRC1 against supply at both ends of its output range, code 32 held'
set xlabel 'supply (V)'
set ylabel 'output current (uA)'
plot [join $lines ", "]"

# RESIDUAL OFFSET
# The cal bench's mismatch samples at every corner, and the model's yield run, each as a share.
set residuals {}
foreach folder [concat {*}[lmap corner $corners {glob -nocomplain -directory [file join $spec cal] ${corner}_sample_*}]] {
    set found [read_figures [file join $folder run.log]]
    if {![dict exists $found offset_signed_mv]} {
        fail "$folder/run.log has no offset_signed_mv"
    }
    lappend residuals [dict get $found offset_signed_mv]
}
if {[llength $residuals] == 0} {
    fail "$spec holds no calibrated mismatch samples"
}
set width 0.1
set counts [dict create]
foreach value $residuals {
    dict incr counts [expr {int(floor($value / $width))}]
}
set rows [lmap bin [lsort -integer [dict keys $counts]] {
    list [expr {($bin + 0.5) * $width}] [expr {double([dict get $counts $bin]) / [llength $residuals]}]}]
set samples_path [table residual_samples $rows]
set summary [read_figures [file join $yield summary.txt]]
foreach key {draws draw_seed} {
    if {![dict exists $summary $key]} {
        fail "$yield/summary.txt has no $key"
    }
}
lassign [read_table [file join $yield residual_histogram.dat]] names model_rows
set total [tcl::mathop::+ {*}[lmap row $model_rows {lindex $row 1}]]
set model_path [table residual_model [lmap row $model_rows {
    list [lindex $row 0] [expr {2.0 * [lindex $row 1] / $total}]}]]
plot residual_offset "cal bench, extracted, and make yield on the model" "set title 'Offset left after calibration: [llength $residuals] samples at three corners, [dict get $summary draws] model draws'
set xlabel 'INB - INA after calibration (mV)'
set ylabel 'share of parts in 0.1 mV'
set style fill transparent solid 0.5
set key top left inside
set xrange \[-1.5:1.5\]
plot '$samples_path' using 1:2:(0.09) with boxes title 'transistors', '$model_path' using 1:2:(0.045) with boxes title 'model, seed [dict get $summary draw_seed]'"

# START-UP AND CALIBRATION
set data [read_table [file join $spec whole tt_tramp_10u wave.dat]]
set rows {}
foreach t [column $data time] en [column $data v(en)] ready [column $data v(ready)] current [column $data i(vsrc1)] \
        d0 [column $data v(t0)] d1 [column $data v(t1)] d2 [column $data v(t2)] d3 [column $data v(t3)] \
        d4 [column $data v(t4)] d5 [column $data v(t5)] {
    set code 0
    foreach bit {0 1 2 3 4 5} level [list $d0 $d1 $d2 $d3 $d4 $d5] {
        incr code [expr {$level > 0.9 ? 1 << $bit : 0}]
    }
    lappend rows [list [expr {1e6 * $t}] [expr {1e6 * $current}] $code [expr {$en > 0.9}] [expr {$ready > 0.9}]]
}
set wave_path [table calibration $rows]
plot calibration "extracted core, amplifier and DAC, whole bench" "set title 'Start-up and calibration at tt, 10 us supply ramp, EN at its end'
set multiplot layout 2,1
set xlabel ''
set ylabel 'SRC1 (uA)'
set yrange \[0:12\]
plot '$wave_path' using 1:2 with lines title 'SRC1'
unset title
set xlabel 'time (us)'
set ylabel 'code, EN, READY'
set yrange \[0:64\]
plot '$wave_path' using 1:3 with steps title 'TRIM', '' using 1:(\$4*60) with steps title 'EN', '' using 1:(\$5*56) with steps title 'READY'
unset multiplot"

# LOOP GAIN
set gain {}
set phase {}
foreach corner $corners {
    set data [read_table [file join $spec stab $corner loop.dat]]
    set path [table loop_$corner [lmap f [column $data frequency] g [column $data loopdb] p [column $data loopph] {list $f $g $p}]]
    lappend gain "'$path' using 1:2 with lines title '[dict get $titles $corner]'"
    lappend phase "'$path' using 1:3 with lines title '[dict get $titles $corner]'"
}
plot loop_gain "extracted core, amplifier and DAC, stab bench" "set title 'Loop gain broken at VG, start-up attached'
set multiplot layout 2,1
set logscale x
set format x '%.0e'
set xlabel ''
set ylabel 'gain (dB)'
plot [join $gain ", "]
unset title
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot [join $phase ", "]
unset multiplot"

# SUPPLY SENSITIVITY
# AC on VDD with the loop closed on code 32, as a share of the output's own current per volt.
set lines {}
foreach corner $corners {
    set data [read_table [file join $spec supply_ac $corner supply_ac.dat]]
    set path [table supply_ac_$corner [lmap f [column $data frequency] s [column $data src_pct_per_v] {list $f $s}]]
    lappend lines "'$path' using 1:2 with lines title '[dict get $titles $corner]'"
}
plot supply_sensitivity "extracted core, amplifier and DAC, supply_ac bench" "set title 'SRC1 change per volt of supply, code 32 held'
set logscale xy
set format x '%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'sensitivity (%/V)'
plot [join $lines ", "]"

# SUPPLY STEP, RIPPLE AND DIP
# The bench's events are counted back from the end of the run: the up step 74 us before it, the
# dip 19 us before it. Each picture shows SRC1 from 2 us before its first event.
set data [read_table [file join $spec supply_step tt step.dat]]
set times [column $data time]
set end [lindex $times end]
proc window {first last} {
    global times data
    set rows {}
    foreach t $times vdd [column $data v(vdd)] current [column $data i(vsrc1)] {
        if {$t >= $first && $t <= $last} {
            lappend rows [list [expr {1e6 * ($t - $first)}] $vdd [expr {1e6 * $current}]]
        }
    }
    return $rows
}
foreach {name first last title xlabel} [list \
    supply_step [expr {$end - 76e-6}] [expr {$end - 19e-6}] \
        "tt: 100 mV supply steps in 10 ns, then 20 mV ripple at 100 kHz and 1 MHz" "time from 2 us before the up step (us)" \
    supply_dip [expr {$end - 21e-6}] $end \
        "tt: VDD dipped to 1.2 V for 5 us with 1 us edges" "time from 2 us before the dip (us)"] {
    set path [table $name [window $first $last]]
    plot $name "extracted core, amplifier and DAC, supply_step bench" "set title '$title'
set multiplot layout 2,1
set xlabel ''
set ylabel 'VDD (V)'
plot '$path' using 1:2 with lines title 'VDD'
unset title
set xlabel '$xlabel'
set ylabel 'SRC1 (uA)'
plot '$path' using 1:3 with lines title 'SRC1'
unset multiplot"
}

puts "plots written to $here"
