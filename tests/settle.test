package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches settle.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settle_test_[pid]]
file mkdir $scratch

# HELPERS
# Write settle.dat as ngspice wrdata does, run the script on it, and return
# {exit-code figures stderr}.
proc run_settle {names rows} {
    set lines [list " [join $names "    "]"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %15.8e $value}] " "]
    }
    write_and_run [join $lines "\n"]\n
}

proc write_and_run {text} {
    set channel [open [file join $::scratch settle.dat] w]
    puts -nonewline $channel $text
    close $channel
    run_script
}

proc run_script {} {
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script 2> $errors} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [format %.3f $value]
        }
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    list $code $figures $message
}

# Exit code, figures, and whether stderr holds the script's own message
# rather than a Tcl error.
proc refused {result} {
    lassign $result code figures message
    list $code $figures [string match "settle: *" $message]
}

# Samples every microsecond from 0 to 50 us, with one more at 10.1 us.
proc times {} {
    set times {}
    for {set step 0} {$step <= 50} {incr step} {
        lappend times [expr {$step * 1e-6}]
        if {$step == 10} {
            lappend times 10.1e-6
        }
    }
    return $times
}

# EN steps from 0 to 1.8 V between 10 and 10.1 us, so it crosses 0.9 V at 10.05 us.
proc enable_step {t} {
    expr {$t < 10.05e-6 ? 0.0 : 1.8}
}

# High at the start, low from 5 to 10 us, then the same rising edge.
proc enable_restart {t} {
    expr {$t < 5e-6 || $t >= 10.05e-6 ? 1.8 : 0.0}
}

# A first pulse from 2 to 4 us, then the same rising edge.
proc enable_twice {t} {
    expr {($t >= 2e-6 && $t < 4e-6) || $t >= 10.05e-6 ? 1.8 : 0.0}
}

proc enable_low {t} {
    return 0.0
}

proc enable_high {t} {
    return 1.8
}

proc enable_pulse {t} {
    expr {$t >= 10.05e-6 && $t < 45e-6 ? 1.8 : 0.0}
}

# Ramp from 0 at 10 us to 10 uA at 30 us: inside 1% from 29.8 us.
proc ramp {t {scale 1.0}} {
    set us [expr {$t * 1e6}]
    set value [expr {$us <= 10 ? 0.0 : $us >= 30 ? 10e-6 : 10e-6 * ($us - 10) / 20.0}]
    expr {$scale * $value}
}

# Ramp to 10.5 uA at 20 us, then down to 10 uA at 40 us: it enters the band
# at 19.4 us and leaves it for the last time at 36 us.
proc overshoot {t} {
    set us [expr {$t * 1e6}]
    if {$us <= 10} {
        return 0.0
    } elseif {$us <= 20} {
        return [expr {10.5e-6 * ($us - 10) / 10.0}]
    } elseif {$us <= 40} {
        return [expr {10.5e-6 - 0.5e-6 * ($us - 20) / 20.0}]
    }
    return 10e-6
}

proc run {names enable outputs} {
    set rows [lmap t [times] {
        concat $t [$enable $t] [lmap output $outputs {apply [list {t} $output] $t}]
    }]
    run_settle $names $rows
}

set env(SIGNOFF_DIR) $scratch

# KNOWN ANSWERS
test settle-1.1 {ramp, from the EN crossing to the last entry into the band} -body {
    run {time v(en) i(vsrc1)} enable_step {{ramp $t}}
} -result {0 {settle_us 19.750} {}}

test settle-1.2 {sunk current with negative sign} -body {
    run {time v(en) i(vsnk1)} enable_step {{ramp $t -1.0}}
} -result {0 {settle_us 19.750} {}}

test settle-1.3 {overshoot counts until the last exit from the band} -body {
    run {time v(en) i(vsrc1)} enable_step {{overshoot $t}}
} -result {0 {settle_us 25.950} {}}

test settle-1.4 {the falling edge of EN is not the start} -body {
    run {time v(en) i(vsrc1)} enable_restart {{ramp $t}}
} -result {0 {settle_us 19.750} {}}

test settle-1.5 {an earlier EN pulse is not the start} -body {
    run {time v(en) i(vsrc1)} enable_twice {{ramp $t}}
} -result {0 {settle_us 19.750} {}}

test settle-1.6 {slowest output is the second} -body {
    run {time v(en) i(vsrc1) i(vsrc2)} enable_step {{ramp $t} {overshoot $t}}
} -result {0 {settle_us 25.950} {}}

test settle-1.7 {slowest output is the first} -body {
    run {time v(en) i(vsrc1) i(vsrc2)} enable_step {{overshoot $t} {ramp $t}}
} -result {0 {settle_us 25.950} {}}

test settle-1.8 {output that never leaves the band} -body {
    run {time v(en) i(vsrc1)} enable_step {{expr {10e-6}}}
} -result {0 {settle_us 0.000} {}}

test settle-1.9 {excursions before EN do not count} -body {
    run {time v(en) i(vsrc1)} enable_step {{expr {$t < 10e-6 ? 0.0 : 10e-6}}}
} -result {0 {settle_us 0.000} {}}

# UNUSABLE INPUT
test settle-2.1 {missing file} -body {
    file delete [file join $scratch settle.dat]
    refused [run_script]
} -result {1 {} 1}

test settle-2.2 {garbled line} -body {
    refused [write_and_run " time v(en) i(vsrc1)\n0 0 0\n1e-06 1.8 1e-05\n2e-06 1.8 1.0e-0S\n"]
} -result {1 {} 1}

test settle-2.3 {short line} -body {
    refused [write_and_run " time v(en) i(vsrc1)\n0 0 0\n1e-06 1.8\n2e-06 1.8 1e-05\n"]
} -result {1 {} 1}

test settle-2.4 {empty file} -body {
    refused [write_and_run ""]
} -result {1 {} 1}

test settle-2.5 {header only} -body {
    refused [write_and_run " time v(en) i(vsrc1)\n"]
} -result {1 {} 1}

test settle-2.6 {EN low throughout} -body {
    run {time v(en) i(vsrc1)} enable_low {{ramp $t}}
} -result {1 {} {settle: EN never rises}}

test settle-2.7 {EN high throughout} -body {
    run {time v(en) i(vsrc1)} enable_high {{ramp $t}}
} -result {1 {} {settle: EN never rises}}

test settle-2.8 {EN falls at the end} -body {
    refused [run {time v(en) i(vsrc1)} enable_pulse {{ramp $t}}]
} -result {1 {} 1}

test settle-2.9 {no output column} -body {
    refused [run {time v(en)} enable_step {}]
} -result {1 {} 1}

test settle-2.10 {output that ends at zero} -body {
    refused [run {time v(en) i(vsrc1)} enable_step {{expr {0.0}}}]
} -result {1 {} 1}

test settle-2.11 {time running backwards} -body {
    refused [write_and_run " time v(en) i(vsrc1)\n0 0 0\n2e-06 1.8 1e-05\n1e-06 1.8 1e-05\n"]
} -result {1 {} 1}

test settle-2.12 {failure explains itself on stderr} -body {
    file delete [file join $scratch settle.dat]
    lindex [run_script] 2
} -match glob -result {settle: cannot read */settle.dat}

test settle-2.13 {SIGNOFF_DIR not set} -setup {
    unset env(SIGNOFF_DIR)
} -body {
    refused [run_script]
} -cleanup {
    set env(SIGNOFF_DIR) $scratch
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
