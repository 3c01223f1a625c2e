package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches tempco_box.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tempco_box_test_[pid]]
file mkdir $scratch

# HELPERS
# Write tempco.dat as ngspice wrdata does, run the script on it, and return
# {exit-code figures stderr}.
proc run_box {names rows} {
    set lines [list " [join $names "    "]"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %15.8e $value}] " "]
    }
    write_and_run [join $lines "\n"]\n
}

proc write_and_run {text} {
    set channel [open [file join $::scratch tempco.dat] w]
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
    list $code $figures [string match "tempco_box: *" $message]
}

# Current falling linearly from 10.05 uA at -40 C to 9.95 uA at 85 C: 80 ppm/C.
proc linear {temperature {scale 1.0}} {
    expr {$scale * (10.05e-6 - 0.1e-6 * ($temperature + 40) / 125.0)}
}

proc sweep {columns {temperatures {-40 -15 10 35 60 85}}} {
    lmap temperature $temperatures {
        concat $temperature [lmap column $columns {apply [list {t} $column] $temperature}]
    }
}

set env(SIGNOFF_DIR) $scratch

# KNOWN ANSWERS
test tempco-1.1 {linear current, box method} -body {
    run_box {temp-sweep i(vsrc1)} [sweep {{linear $t}}]
} -result {0 {tempco_ppm 80.000 peak_temp_c -40.000 tempco_out1_ppm 80.000} {}}

test tempco-1.2 {sunk current with negative sign reads as its magnitude} -body {
    run_box {temp-sweep i(vsnk1)} [sweep {{linear $t -1.0}}]
} -result {0 {tempco_ppm 80.000 peak_temp_c -40.000 tempco_out1_ppm 80.000} {}}

test tempco-1.3 {curvature: the box spans the maximum, not the end points} -body {
    run_box {temp-sweep i(vsrc1)} {{-40 10e-6} {22.5 10.1e-6} {85 10e-6}}
} -result {0 {tempco_ppm 79.734 peak_temp_c 22.500 tempco_out1_ppm 79.734} {}}

test tempco-1.4 {descending temperature sweep} -body {
    run_box {temp-sweep i(vsrc1)} [sweep {{linear $t}} {85 60 35 10 -15 -40}]
} -result {0 {tempco_ppm 80.000 peak_temp_c -40.000 tempco_out1_ppm 80.000} {}}

test tempco-1.5 {worst output is the second} -body {
    run_box {temp-sweep i(vsrc1) i(vsrc2)} [sweep {{expr {10.025e-6 - 0.05e-6 * ($t + 40) / 125.0}} {linear $t}}]
} -result {0 {tempco_ppm 80.000 peak_temp_c -40.000 tempco_out1_ppm 40.000 tempco_out2_ppm 80.000} {}}

test tempco-1.6 {worst output is the first} -body {
    run_box {temp-sweep i(vsrc1) i(vsrc2)} [sweep {{linear $t} {expr {10.025e-6 - 0.05e-6 * ($t + 40) / 125.0}}}]
} -result {0 {tempco_ppm 80.000 peak_temp_c -40.000 tempco_out1_ppm 80.000 tempco_out2_ppm 40.000} {}}

# PEAK TEMPERATURE
# Parabola 10 uA - 2e-12 A/C2 (T - 30)^2, sampled unevenly: its vertex is 30 C exactly.
proc bowl {temperature {centre 30.0} {scale 1.0}} {
    expr {$scale * (10e-6 - 2e-12 * ($temperature - $centre) ** 2)}
}
set uneven {-40 -30 -20 -10 0 10 20 27 35 45 55 65 75 85}

test tempco-3.1 {peak between points, uneven spacing} -body {
    dict get [lindex [run_box {temperature i(vsrc1)} [sweep {{bowl $t}} $uneven]] 1] peak_temp_c
} -result 30.000

test tempco-3.2 {peak of a sunk current, rows out of order} -body {
    dict get [lindex [run_box {temperature i(vsnk1)} [sweep {{bowl $t 22.5 -1.0}} [lreverse $uneven]]] 1] peak_temp_c
} -result 22.500

test tempco-3.3 {rising current peaks at the hot end} -body {
    dict get [lindex [run_box {temperature i(vsrc1)} [sweep {{expr {20.1e-6 - [linear $t]}}}]] 1] peak_temp_c
} -result 85.000

test tempco-3.4 {peak of the worst output, worst second} -body {
    dict get [lindex [run_box {temperature i(vsrc1) i(vsrc2)} \
        [sweep {{bowl $t 60.0 1.0} {expr {[bowl $t 0.0] * 1.0 - 2e-12 * ($t) ** 2}}} $uneven]] 1] peak_temp_c
} -result 0.000

test tempco-3.5 {peak of the worst output, worst first} -body {
    dict get [lindex [run_box {temperature i(vsrc1) i(vsrc2)} \
        [sweep {{expr {[bowl $t 0.0] * 1.0 - 2e-12 * ($t) ** 2}} {bowl $t 60.0 1.0}} $uneven]] 1] peak_temp_c
} -result 0.000

# UNUSABLE INPUT
test tempco-2.1 {missing file} -body {
    file delete [file join $scratch tempco.dat]
    refused [run_script]
} -result {1 {} 1}

test tempco-2.2 {garbled line} -body {
    refused [write_and_run " temp-sweep i(vsrc1)\n-4.0e+01 1.005e-05\n1.0e+01 1.00#e-05\n8.5e+01 9.95e-06\n"]
} -result {1 {} 1}

test tempco-2.3 {short line} -body {
    refused [write_and_run " temp-sweep i(vsrc1) i(vsrc2)\n-4.0e+01 1.0e-05 1.0e-05\n8.5e+01 1.0e-05\n"]
} -result {1 {} 1}

test tempco-2.4 {empty file} -body {
    refused [write_and_run ""]
} -result {1 {} 1}

test tempco-2.5 {header only} -body {
    refused [write_and_run " temp-sweep i(vsrc1)\n"]
} -result {1 {} 1}

test tempco-2.6 {no header} -body {
    refused [write_and_run "-4.0e+01 1.005e-05\n8.5e+01 9.95e-06\n"]
} -result {1 {} 1}

test tempco-2.7 {not a number} -body {
    refused [write_and_run " temp-sweep i(vsrc1)\n-4.0e+01 nan\n8.5e+01 9.95e-06\n"]
} -result {1 {} 1}

test tempco-2.8 {one temperature} -body {
    refused [run_box {temp-sweep i(vsrc1)} {{27 10e-6}}]
} -result {1 {} 1}

test tempco-2.9 {no output column} -body {
    refused [run_box {temp-sweep} {{-40} {85}}]
} -result {1 {} 1}

test tempco-2.10 {current that crosses zero} -body {
    refused [run_box {temp-sweep i(vsrc1)} {{-40 1e-6} {27 0} {85 -1e-6}}]
} -result {1 {} 1}

test tempco-2.11 {failure explains itself on stderr} -body {
    file delete [file join $scratch tempco.dat]
    lindex [run_script] 2
} -match glob -result {tempco_box: cannot read */tempco.dat}

test tempco-2.12 {SIGNOFF_DIR not set} -setup {
    unset env(SIGNOFF_DIR)
} -body {
    refused [run_script]
} -cleanup {
    set env(SIGNOFF_DIR) $scratch
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
