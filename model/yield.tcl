# Calibration yield on the Verilog-A model: mismatch drawn with the sigmas of the sign-off run's
# mismatch samples at tt, the controller's two searches run on the model's comparator.
#   tclsh model/yield.tcl ?draws? ?seed? ?spec folder of a signoff run?
set script_name yield
source [file join [file dirname [info script]] .. benches wrdata.tcl]
source [file join [file dirname [info script]] .. benches chip_runs.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set draws [expr {$argc > 0 ? [lindex $argv 0] : 20000}]
set draw_seed [expr {$argc > 1 ? [lindex $argv 1] : 11}]
set spec [expr {$argc > 2 ? [lindex $argv 2] : [file join $root build signoff watrim spec]}]
set dir [file join $root build yield]
file mkdir $dir
set offset_limit_mv 1.5
set output_limit_pct 1.5

foreach tool {ngspice openvaf} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

proc need {figures key path} {
    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
        fail "$path has no $key"
    }
    return [dict get $figures $key]
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# FITTED MODEL AT TT
set fitted [file join $spec model tt model_parameters.txt]
set parameters {}
set vos_sys ""
foreach line [split [string trim [slurp $fitted]] "\n"] {
    if {![regexp {^(\w+)=(\S+)$} $line all key value] || ![string is double -strict $value]} {
        fail "$fitted: cannot read '$line'"
    }
    if {$key eq "vos_sys"} {
        set vos_sys $value
    } else {
        lappend parameters $line
        set fit($key) $value
    }
}
foreach key {vos_sys} {
    if {[set $key] eq ""} {
        fail "$fitted has no $key"
    }
}
foreach key {r1_nom r2_nom tap vdd_nom} {
    if {![info exists fit($key)]} {
        fail "$fitted has no $key"
    }
}

# SIGMAS FROM THE MISMATCH SAMPLES
# The amplifier's offset comes from the untrimmed runs (INB - INA at code 32). The calibrated runs
# give the rest: the spread of each sample's mean output, less what its residual offset explains,
# is M1 against M2 and the tap ratios together; each output's spread about its sample's mean,
# less that output's own mean over the samples, is the copy error.
set outputs {isrc1_ua isrc2_ua isrc3_ua isrc4_ua isnk1_ua isnk2_ua}
set untrimmed [lsort -dictionary [glob -nocomplain -directory [file join $spec untrimmed] tt_sample_*]]
set calibrated [lsort -dictionary [glob -nocomplain -directory [file join $spec cal] tt_sample_*]]
if {[llength $untrimmed] < 10 || [llength $calibrated] < 10} {
    fail "$spec holds [llength $untrimmed] untrimmed and [llength $calibrated] calibrated samples at tt; run make test first"
}
set offsets {}
foreach folder $untrimmed {
    set path [file join $folder run.log]
    lappend offsets [need [read_figures $path] offset_initial_mv $path]
}
set means {}
set residuals {}
set shares {}
foreach folder $calibrated {
    set path [file join $folder run.log]
    set found [read_figures $path]
    set values [lmap output $outputs {need $found $output $path}]
    set average [mean $values]
    lappend means $average
    lappend residuals [need $found offset_signed_mv $path]
    lappend shares [lmap value $values {expr {$value / $average}}]
}
set sigma_vos_mv [sigma $offsets]
# dI/I for 1 mV at the taps: (1/R1 + 1/R2) / (k I), at the samples' mean current
set core_ua [expr {[mean $means] / $fit(copy_ratio)}]
set sensitivity [expr {1e-3 * (1.0 / $fit(r1_nom) + 1.0 / $fit(r2_nom)) / ($fit(tap) * 1e-6 * $core_ua)}]
set mean_all [mean $means]
set mean_residual [mean $residuals]
set core_errors [lmap average $means residual $residuals {
    expr {$average / $mean_all - 1.0 - $sensitivity * ($residual - $mean_residual)}}]
set sigma_core [sigma $core_errors]
set copy_errors {}
for {set output 0} {$output < [llength $outputs]} {incr output} {
    set column [lmap row $shares {lindex $row $output}]
    set centre [mean $column]
    foreach share $column {
        lappend copy_errors [expr {$share / $centre - 1.0}]
    }
}
set sigma_copy [sigma $copy_errors]

# DECK
# Each draw runs the controller's two searches as rtl/watrim_ctrl.sv does: bits 5 to 1 from code 32
# with VG held at the current of code 32, the loop closed on that code, then four bits over the
# sixteen codes from 12 below it with VG held at the corrected current. The loop closed on a code
# is found by setting iheld to the model's own core current until it stops moving.
set osdi [compile_model $root]
proc set_code {expression} {
    set lines [list "let code_now = $expression"]
    foreach bit {0 1 2 3 4 5} {
        lappend lines "let bit_level = vdd_level*(floor(code_now/[expr {1 << $bit}]) - 2*floor(code_now/[expr {2 << $bit}]))" \
            "alter vd$bit dc = \$&bit_level"
    }
    return $lines
}
proc evaluate {} {
    list "op" "set run = \$curplot" "setplot \$table" \
        "let cmp_now = {\$run}.v(cmp) gt vdd_level/2" "let icore_now = {\$run}.v(icore)" \
        "let vnet_now = {\$run}.v(vnet)" "let isrc_now = {\$run}.i(vsrc)" "let isnk_now = -{\$run}.i(vsnk)" \
        "destroy \$run"
}
proc close_loop {} {
    set lines [list "alter vcmp dc = 0"]
    foreach pass {1 2 3} {
        lappend lines {*}[evaluate] "alter vheld dc = \$&icore_now"
    }
    return $lines
}
proc trial {} {
    concat [list "alter vcmp dc = \$&vdd_level"] [evaluate]
}

set vdd $fit(vdd_nom)
set deck [list "* watrim calibration yield on the model" \
    "vsup vdd 0 $vdd" "ven en 0 $vdd" "vd0 d0 0 0" "vd1 d1 0 0" "vd2 d2 0 0" "vd3 d3 0 0" "vd4 d4 0 0" "vd5 d5 0 0" \
    "vcmp cmpmode 0 0" "vvos vos 0 $vos_sys" "vheld iheld 0 10" \
    "vsrc src 0 [expr {$vdd / 2 - 0.1}]" "vsnk snk 0 [expr {$vdd / 2 + 0.1}]" \
    "ncore vdd 0 en d0 d1 d2 d3 d4 d5 cmpmode vos iheld src snk cmp icore vnet watrim" \
    ".model watrim watrim_model [join $parameters]" \
    ".control" "pre_osdi $osdi" "set num_threads=1" "setseed $draw_seed" \
    "setplot new" "set table = \$curplot" "let vdd_level = $vdd"]
set columns {draw vos_mv mirror code_first code_final residual_mv isrc_ua isnk_ua copy1 copy2 copy3 copy4 copy5 copy6}
foreach vector $columns {
    lappend deck "let ${vector}_all = vector($draws)"
}
# Each output is the model's source or sink current times (1 + its own copy error), which is how
# the model's copy_error enters.
lappend deck "let draw = 0" "repeat $draws" \
    "  let vos_draw = $vos_sys + [expr {1e-3 * $sigma_vos_mv}]*sgauss(0)" \
    "  let mirror_draw = $sigma_core*sgauss(0)" \
    {*}[lmap copy {1 2 3 4 5 6} {string cat "  let copy${copy}_all\[draw\] = $sigma_copy*sgauss(0)"}] \
    "  alter vvos dc = \$&vos_draw" "  altermod watrim mirror_error = \$&mirror_draw" \
    {*}[set_code 32] {*}[close_loop] {*}[set_code 32] \
    "  let trim = 32"
foreach bit {5 4 3 2 1} {
    lappend deck {*}[trial] \
        "  let trim = trim - (1 - cmp_now)*[expr {1 << $bit}] + [expr {$bit > 1 ? 1 << ($bit - 1) : 0}]" \
        {*}[set_code trim]
}
# The last trial of the first search sets no next bit, so trim holds the first result.
lappend deck "  let code_first_all\[draw\] = trim" {*}[close_loop] \
    "  let base = trim - 12" "  if trim lt 12" "    let base = 0" "  end" "  if trim gt 60" "    let base = 48" "  end" \
    "  let window = 8" {*}[set_code "base + window"]
foreach bit {3 2 1 0} {
    lappend deck {*}[trial] \
        "  let window = window - (1 - cmp_now)*[expr {1 << $bit}] + [expr {$bit > 0 ? 1 << ($bit - 1) : 0}]" \
        {*}[set_code "base + window"]
}
lappend deck {*}[close_loop] \
    "  let code_final_all\[draw\] = base + window" "  let vos_mv_all\[draw\] = 1000*vos_draw" \
    "  let mirror_all\[draw\] = mirror_draw" "  let residual_mv_all\[draw\] = vnet_now" \
    "  let isrc_ua_all\[draw\] = 1e6*isrc_now" "  let isnk_ua_all\[draw\] = 1e6*isnk_now" \
    "  let draw_all\[draw\] = draw" "  let draw = draw + 1" "end" \
    "setscale draw_all" "set wr_singlescale" "set wr_vecnames" \
    "wrdata [file join $dir draws.dat] [lmap vector [lrange $columns 1 end] {string cat $vector _all}]" \
    "quit" ".endc" ".end" ""
set started [clock seconds]
run_deck yield [join $deck "\n"]
set seconds [expr {[clock seconds] - $started}]

# DISTRIBUTIONS
lassign [read_table [file join $dir draws.dat]] names rows
if {[llength $rows] != $draws} {
    fail "draws.dat holds [llength $rows] draws of $draws"
}
foreach name $names {
    set at([string map {_all ""} $name]) [lsearch -exact $names $name]
}
set outputs_all {}
foreach row $rows {
    set src [lindex $row $at(isrc_ua)]
    set snk [lindex $row $at(isnk_ua)]
    lappend outputs_all [list \
        {*}[lmap copy {1 2 3 4} {expr {$src * (1.0 + [lindex $row $at(copy$copy)])}}] \
        {*}[lmap copy {5 6} {expr {$snk * (1.0 + [lindex $row $at(copy$copy)])}}]]
}
set reference [mean [concat {*}$outputs_all]]
set offset_pass 0
set output_pass 0
set both_pass 0
set clamped 0
set moved 0
set residuals {}
set errors {}
set failures {}
foreach row $rows outputs $outputs_all {
    set residual [lindex $row $at(residual_mv)]
    set worst [tcl::mathfunc::max {*}[lmap value $outputs {expr {100.0 * abs($value / $reference - 1.0)}}]]
    lappend residuals $residual
    lappend errors $worst
    set offset_ok [expr {abs($residual) <= $offset_limit_mv}]
    set output_ok [expr {$worst <= $output_limit_pct}]
    incr offset_pass $offset_ok
    incr output_pass $output_ok
    incr both_pass [expr {$offset_ok && $output_ok}]
    set final [lindex $row $at(code_final)]
    incr clamped [expr {$final == 0 || $final == 63}]
    incr moved [expr {$final != [lindex $row $at(code_first)]}]
    if {!($offset_ok && $output_ok)} {
        lappend failures [format "draw %d: offset %.2f mV, mirror %.3f%%, code %d, residual %.3f mV, worst output %.2f%%" \
            [expr {int([lindex $row $at(draw)])}] [lindex $row $at(vos_mv)] [expr {100 * [lindex $row $at(mirror)]}] \
            [expr {int($final)}] $residual $worst]
    }
}

# Histograms of the residual offset (0.05 mV bins) and of each part's worst output (0.1% bins)
proc histogram {values width path} {
    set counts [dict create]
    foreach value $values {
        dict incr counts [expr {int(floor($value / $width))}]
    }
    set channel [open $path w]
    puts $channel "bin_centre count"
    foreach bin [lsort -integer [dict keys $counts]] {
        puts $channel [format "%.4f %d" [expr {($bin + 0.5) * $width}] [dict get $counts $bin]]
    }
    close $channel
}
histogram $residuals 0.05 [file join $dir residual_histogram.dat]
histogram $errors 0.1 [file join $dir output_histogram.dat]

# REPORT
set report [list \
    "draws = $draws" "draw_seed = $draw_seed" "simulation_s = $seconds" \
    [format "sigma_vos_mv = %.4g" $sigma_vos_mv] [format "sigma_core_pct = %.4g" [expr {100 * $sigma_core}]] \
    [format "sigma_copy_pct = %.4g" [expr {100 * $sigma_copy}]] \
    "samples_untrimmed = [llength $untrimmed]" "samples_calibrated = [llength $calibrated]" \
    [format "residual_mean_mv = %.4g" [mean $residuals]] [format "residual_sigma_mv = %.4g" [sigma $residuals]] \
    [format "residual_worst_mv = %.4g" [tcl::mathfunc::max {*}[lmap value $residuals {expr {abs($value)}}]]] \
    [format "output_reference_ua = %.6g" $reference] \
    [format "output_worst_mean_pct = %.4g" [mean $errors]] \
    [format "output_worst_pct = %.4g" [tcl::mathfunc::max {*}$errors]] \
    [format "yield_offset_pct = %.3f" [expr {100.0 * $offset_pass / $draws}]] \
    [format "yield_output_pct = %.3f" [expr {100.0 * $output_pass / $draws}]] \
    [format "yield_pct = %.3f" [expr {100.0 * $both_pass / $draws}]] \
    "codes_clamped = $clamped" "second_search_moved = $moved" "failures = [llength $failures]"]
set channel [open [file join $dir summary.txt] w]
puts $channel [join $report "\n"]
puts $channel "\n# failing draws"
puts $channel [join $failures "\n"]
close $channel
puts [join $report "\n"]
puts "failing draws are listed in [file join $dir summary.txt]"
