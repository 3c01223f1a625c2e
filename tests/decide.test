package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches decide.tcl]
source $script
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] decide_test_[pid]]
file mkdir $scratch

# SYNTHETIC RUNS
# Samples every 0.1 us from 0 to 19.5 us. EQ is high from 3.5 to 4.5 us and from 12.5 to
# 13.5 us, with the trial's input from its rise, so the releases interpolate to 4.45 and 13.45 us.
# OUT - VG is given by a command prefix of time in us.
set names {time v(equal) v(stim) v(aout) v(vg)}

proc rows {difference {first 0.2e-3} {second -0.2e-3}} {
    set rows {}
    for {set step 0} {$step <= 195} {incr step} {
        set t [expr {$step / 10.0}]
        set eq [expr {($t >= 3.5 && $t < 4.5) || ($t >= 12.5 && $t < 13.5) ? 1.8 : 0.0}]
        set input [expr {$t < 3.5 ? 0.0 : $t < 12.5 ? $first : $second}]
        lappend rows [list [expr {$t * 1e-6}] $eq $input [expr {0.54 + [{*}$difference $t]}] 0.54]
    }
    return $rows
}

# OUT crosses upward at 4.45 + above us and downward at 13.45 + below us.
proc crossing_at {above below} {
    list apply {{above below t} {
        if {$t < 12.5} {
            expr {$t < 4.45 + $above ? -0.3 : 0.3}
        } else {
            expr {$t < 13.45 + $below ? 0.3 : -0.3}
        }
    }} $above $below
}

proc figures {rows} {
    set result {}
    dict for {name value} [decide_figures [decide_trials $::names $rows]] {
        lappend result $name [format %.3f $value]
    }
    return $result
}

proc write {text} {
    set path [file join $::scratch decide.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# KNOWN ANSWERS
test decide-1.1 {times from the EQ release, the slower trial above} -body {
    figures [rows [crossing_at 1.2 0.7]]
} -result {decide_above_us 1.200 decide_below_us 0.700 decide_us 1.200}

test decide-1.2 {the slower trial below} -body {
    figures [rows [crossing_at 0.7 1.2]]
} -result {decide_above_us 0.700 decide_below_us 1.200 decide_us 1.200}

test decide-1.3 {a crossing between samples is interpolated} -body {
    proc ramp {t} {
        expr {$t < 12.5 ? ($t < 4.5 ? -0.3 : 0.1 * ($t - 5.68)) : ($t < 13.5 ? 0.3 : -0.3)}
    }
    dict get [figures [rows ramp]] decide_above_us
} -result 1.230

test decide-1.4 {OUT already on its final side at the release} -body {
    proc early {t} {
        expr {$t < 12.5 ? ($t < 4.0 ? -0.3 : 0.3) : ($t < 14.1 ? 0.3 : -0.3)}
    }
    figures [rows early]
} -result {decide_above_us 0.000 decide_below_us 0.600 decide_us 0.600}

test decide-1.5 {the last crossing counts, not the first} -body {
    proc bounce {t} {
        expr {$t < 12.5 ? (($t >= 4.8 && $t < 5.2) || $t >= 5.9 ? 0.3 : -0.3) : ($t < 13.8 ? 0.3 : -0.3)}
    }
    figures [rows bounce]
} -result {decide_above_us 1.400 decide_below_us 0.300 decide_us 1.400}

test decide-1.6 {the trials as found} -body {
    lmap trial [decide_trials $names [rows [crossing_at 1.2 0.7]]] {
        list [format %.2f [expr {1e6 * [dict get $trial release]}]] [dict get $trial sign] [dict get $trial decided]
    }
} -result {{4.45 1 1} {13.45 -1 1}}

# MISSES
test decide-2.1 {OUT on the wrong side at the end counts the whole trial} -body {
    proc wrong {t} {
        expr {$t < 12.5 ? -0.3 : ($t < 13.5 ? 0.3 : -0.3)}
    }
    set trials [decide_trials $names [rows wrong]]
    list [dict get [lindex $trials 0] decided] [dict get [figures [rows wrong]] decide_us]
} -result {0 7.950}

test decide-2.2 {swapped inputs leave both trials undecided} -body {
    set figures [figures [rows [crossing_at 1.2 0.7] -0.2e-3 0.2e-3]]
    list [dict get $figures decide_above_us] [dict get $figures decide_below_us]
} -result {6.050 7.950}

# UNUSABLE INPUT
test decide-3.1 {a missing column} -body {
    decide_trials [lreplace $names 3 3 v(out)] [rows [crossing_at 1.2 0.7]]
} -returnCodes error -result {no column v(aout)}

test decide-3.2 {EQ that never falls} -body {
    decide_trials $names [lmap row [rows [crossing_at 1.2 0.7]] {lset row 1 1.8}]
} -returnCodes error -result {EQ never falls}

test decide-3.3 {no trial below the trip point} -body {
    decide_figures [decide_trials $names [rows [crossing_at 1.2 0.7] 0.2e-3 0.2e-3]]
} -returnCodes error -result {no trial below the trip point}

test decide-3.4 {no input at the release} -body {
    decide_trials $names [rows [crossing_at 1.2 0.7] 0.0]
} -returnCodes error -match glob -result {no input at the release at *}

test decide-3.5 {samples in swapped order} -body {
    set rows [rows [crossing_at 1.2 0.7]]
    set row [lindex $rows 20]
    lset rows 20 [lindex $rows 21]
    lset rows 21 $row
    decide_trials $names $rows
} -returnCodes error -match glob -result {time does not increase at *}

test decide-3.6 {a garbled table fails the script} -body {
    write " time v(equal) v(stim) v(aout) v(vg)\n0 0 0 0.5 0.54\n1e-06 1.8O 0 0.5 0.54\n"
    set code [catch {exec env SIGNOFF_DIR=$scratch [info nameofexecutable] $script} message]
    list $code [string match "decide: *is not a number*" $message]
} -result {1 1}

test decide-3.7 {no table fails the script} -body {
    file delete [file join $scratch decide.dat]
    set code [catch {exec env SIGNOFF_DIR=$scratch [info nameofexecutable] $script} message]
    list $code [string match "decide: cannot read*" $message]
} -result {1 1}

test decide-3.8 {a good table prints the figures} -body {
    set lines [list " [join $names "    "]"]
    foreach row [rows [crossing_at 1.2 0.7]] {
        lappend lines [join [lmap value $row {format %15.8e $value}] " "]
    }
    write [join $lines "\n"]\n
    lsearch -all -inline -glob [split [exec env SIGNOFF_DIR=$scratch [info nameofexecutable] $script] "\n"] "decide*"
} -result {{decide_above_us = 1.2000} {decide_below_us = 0.7000} {decide_us = 1.2000}}

file delete -force $scratch
cleanupTests
