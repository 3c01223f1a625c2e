# Summary of a drift run: per sample, the offset less the held trim from -40 to 85 C.
# Usage: tclsh benches/drift_table.tcl RUN_FOLDER
set script_name drift_table
source [file join [file dirname [info script]] wrdata.tcl]

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/drift_table.tcl RUN_FOLDER"
}
set logs [glob -nocomplain [file join [lindex $argv 0] spec drift * run.log]]
if {[llength $logs] == 0} {
    fail "no drift runs under [lindex $argv 0]"
}

# READ
set codes {}
set drifts {}
foreach log [lsort -dictionary $logs] {
    set text [slurp $log]
    if {![regexp -line {^held_code\s+=\s+(\S+)} $text all code] ||
        ![regexp -line {^drift_mv\s+=\s+(\S+)} $text all drift]} {
        fail "$log holds no drift figures"
    }
    lappend codes $code
    lappend drifts $drift
}

# STATISTICS
# The slope against the held code is the part of the drift that follows the trim.
set count [llength $drifts]
set mean_drift [expr {[tcl::mathop::+ {*}$drifts] / $count}]
set mean_code [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
set variance 0.0
set covariance 0.0
set code_variance 0.0
foreach code $codes drift $drifts {
    set variance [expr {$variance + ($drift - $mean_drift) ** 2}]
    set covariance [expr {$covariance + ($drift - $mean_drift) * ($code - $mean_code)}]
    set code_variance [expr {$code_variance + ($code - $mean_code) ** 2}]
}
set sd [expr {sqrt($variance / ($count - 1))}]
set slope [expr {$code_variance > 0 ? $covariance / $code_variance : 0.0}]

puts [format "samples = %d" $count]
puts [format "drift_min_mv = %.3f" [tcl::mathfunc::min {*}$drifts]]
puts [format "drift_max_mv = %.3f" [tcl::mathfunc::max {*}$drifts]]
puts [format "drift_sd_mv = %.3f" $sd]
puts [format "drift_per_code_mv = %.4f" $slope]
