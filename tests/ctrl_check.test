package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] benches ctrl_check.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ctrl_check_test_[pid]]
file mkdir $scratch

# SYNTHETIC RUNS
# A state is {en hold tie cmpmode equal ready trim vnet iheld icore}. Each holds from one rising
# edge to the next, and is sampled twice with the clock high and twice with it low.
proc state {args} {
    set state [dict create en 1 hold 0 tie 0 cmpmode 0 equal 0 ready 0 trim 32 vnet 0.0 iheld 10.0 icore 10.0]
    foreach {name value} $args {
        dict set state $name $value
    }
    return $state
}

proc rows {states {offsets {-0.4 -0.2 0.1 0.3}} {clocks {1.8 1.8 0 0}}} {
    set rows {}
    set cycle 1
    foreach state $states {
        foreach offset $offsets clock $clocks {
            set row [list [expr {($cycle + $offset) * 1e-6}] $clock]
            foreach name {en hold tie cmpmode equal ready} {
                lappend row [expr {[dict get $state $name] ? 1.8 : 0.0}]
            }
            for {set bit 0} {$bit < 6} {incr bit} {
                lappend row [expr {([dict get $state trim] >> $bit) & 1 ? 1.8 : 0.0}]
            }
            lappend row [dict get $state vnet] [dict get $state iheld] [dict get $state icore]
            lappend rows $row
        }
        incr cycle
    }
    return $rows
}

# A calibration as the controller runs it, against a model whose comparison voltage in mV is
# step (code - crossing), with the crossing and current of each pass given, and trials of
# clocks cycles. A second crossing of none ends the run where the second pass would begin.
proc calibration {first second {first_current 9.0} {second_current 10.0} {step 0.8} {clocks 4}} {
    set states [list [state en 0] [state en 0]]
    for {set k 0} {$k < 8} {incr k} {
        lappend states [state icore $first_current iheld $first_current]
    }
    set trim 32
    foreach crossing [list $first $second] current [list $first_current $second_current] bits {5 3} lowest {1 0} {
        if {$crossing eq "none"} {
            return $states
        }
        if {$bits == 3} {
            set base [expr {min(48, max(0, $trim - 12))}]
        }
        lappend states [state hold 1 trim $trim iheld $current icore $current]
        if {$bits == 3} {
            set trim [expr {$base + 8}]
        }
        for {set k 0} {$k < 2} {incr k} {
            lappend states [state hold 1 tie 1 cmpmode 1 trim $trim iheld $current]
        }
        for {set bit $bits} {$bit >= $lowest} {incr bit -1} {
            set vnet [expr {$step * ($trim - $crossing)}]
            for {set k 0} {$k < $clocks} {incr k} {
                lappend states [state hold 1 tie 1 cmpmode 1 equal [expr {$k == 0}] trim $trim vnet $vnet iheld $current]
            }
            if {$vnet >= 0} {
                set trim [expr {$trim - (1 << $bit)}]
            }
            if {$bit > $lowest} {
                set trim [expr {$trim + (1 << ($bit - 1))}]
            }
        }
        lappend states [state hold 1 trim $trim iheld $current]
        if {$bits == 5} {
            for {set k 0} {$k < 3} {incr k} {
                lappend states [state trim $trim icore $second_current iheld $second_current]
            }
        }
    }
    for {set k 0} {$k < 12} {incr k} {
        lappend states [state trim $trim ready 1 icore $second_current iheld $second_current]
    }
    return $states
}

proc alter {states index args} {
    set state [lindex $states $index]
    foreach {name value} $args {
        dict set state $name $value
    }
    lset states $index $state
    return $states
}

set names $ctrl_columns

proc judge {states {expect {ready 1}}} {
    ctrl_judge [ctrl_decode $::names [rows $states] 1.8] $expect
}

proc summary {result} {
    list [dict get $result final] [dict get $result expected] [dict get $result checked] [llength [dict get $result misses]]
}

proc write {text} {
    set path [file join $::scratch run.dat]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# KNOWN ANSWERS
test ctrl-1.1 {a clean calibration ends on the nearest code} -body {
    summary [judge [calibration 40.7 40.6]]
} -result {40 40 40 0}

test ctrl-1.2 {the second pass sets the answer, not the first} -body {
    summary [judge [calibration 44.6 42.6]]
} -result {42 42 42 0}

test ctrl-1.3 {a null beyond the top clamps to 63} -body {
    summary [judge [calibration 70.0 68.0]]
} -result {63 63 63 0}

test ctrl-1.4 {a null below zero clamps to 0} -body {
    summary [judge [calibration -5.0 -6.0]]
} -result {0 0 0 0}

test ctrl-1.5 {columns in another order read the same} -body {
    set states [calibration 20.7 20.7]
    set order [lreverse [lrange $names 1 end]]
    set indices [lmap name $order {lsearch -exact $names $name}]
    set rows [lmap row [rows $states] {concat [lindex $row 0] [lmap index $indices {lindex $row $index}]}]
    summary [ctrl_judge [ctrl_decode [concat time $order] $rows 1.8] {ready 1}]
} -result {20 20 20 0}

test ctrl-1.6 {a run read from a wrdata file} -body {
    set lines [list " [join $names "    "]"]
    foreach row [rows [calibration 10.3 9.7]] {
        lappend lines [join [lmap value $row {format %15.8e $value}] " "]
    }
    lassign [ctrl_read [write [join $lines "\n"]\n]] columns rows
    summary [ctrl_judge [ctrl_decode $columns $rows 1.8] {ready 1}]
} -result {9 9 9 0}

test ctrl-1.7 {trials and their decisions} -body {
    set decoded [ctrl_decode $names [rows [calibration 40.7 40.6]] 1.8]
    lmap pass [dict get $decoded passes] {
        list [dict get $pass end] [dict get $pass result] [lmap trial [dict get $pass trials] {
            list [dict get $trial code] [dict get $trial decision] [dict get $trial answer]}]
    }
} -result {{complete 40 {{32 1 1} {48 0 0} {40 1 1} {44 0 0} {42 0 0}}} {complete 40 {{36 1 1} {40 1 1} {42 0 0} {41 0 0}}}}

# MISSES
test ctrl-2.1 {a decision against the model's answer} -body {
    set states [calibration 40.7 40.6]
    # the first trial keeps its bit; a positive VNET in its last cycle says it must not
    set last [expr {[lsearch -exact [lmap state $states {dict get $state equal}] 1] + 3}]
    set states [alter $states $last vnet 1.0]
    set result [judge $states]
    list [dict get $result misses] [dict get $result checked]
} -match glob -result {{{code 32 at * us kept 1 where the model answers 0 (VNET 1.000 mV)}} {}}

test ctrl-2.2 {a final code off the model's nearest} -body {
    set states [calibration 40.7 40.6]
    set count [llength $states]
    for {set k [expr {$count - 12}]} {$k < $count} {incr k} {
        set states [alter $states $k trim 41]
    }
    set result [judge $states]
    list [dict get $result final] [dict get $result expected] [dict get $result checked] \
        [lsearch -inline -glob [dict get $result misses] "final code*"]
} -result {41 40 {} {final code 41, the model's nearest 40}}

test ctrl-2.3 {an output that moves with no clock edge} -body {
    set rows [rows [calibration 40.7 40.6]]
    # the tenth sample from the end lies between edges; drop its READY
    set row [lindex $rows end-9]
    lset row 7 0.0
    lset rows end-9 $row
    set result [ctrl_judge [ctrl_decode $names $rows 1.8] {ready 1}]
    lsearch -all -inline -glob [dict get $result misses] "outputs changed*"
} -match glob -result {{outputs changed at * us with no clock edge} {outputs changed at * us with no clock edge}}

test ctrl-2.4 {READY missing at the end} -body {
    set states [calibration 40.7 40.6]
    set count [llength $states]
    for {set k [expr {$count - 13}]} {$k < $count} {incr k} {
        set states [alter $states $k ready 0]
    }
    dict get [judge $states] misses
} -result {{no READY at the end} {0 clock cycles after READY, too few to show the code held}}

test ctrl-2.5 {a second pass that is missing} -body {
    set states [calibration 40.7 none]
    lappend states {*}[lrepeat 12 [state trim 40 ready 1]]
    dict get [judge $states] misses
} -result {{the last enable ran passes of 5 trials, not 5 then 4}}

test ctrl-2.6 {the second pass holds the current of the first} -body {
    set states [lmap state [calibration 40.7 40.6] {
        expr {[dict get $state iheld] == 10.0 && [dict get $state hold] ? [dict set state iheld 9.0] : $state}
    }]
    lsearch -inline -glob [dict get [judge $states] misses] "the pass from*"
} -match glob -result {the pass from * us holds 9.0 uA, not the closed loop's 10.0 uA}

test ctrl-2.7 {a null near a code boundary cannot be judged} -body {
    dict get [judge [calibration 40.7 40.05 9.0 10.0 3.0]] misses
} -result {{the null lies 0.05 steps from a code boundary}}

test ctrl-2.8 {an answer inside the comparator's width cannot be judged} -body {
    dict get [judge [calibration 42.05 40.7]] misses
} -match glob -result {{VNET is -0.040 mV at code 42, * us: too near the comparator's threshold to judge}}

test ctrl-2.9 {outputs left high with EN low} -body {
    set states [calibration 40.7 40.6]
    set states [alter $states 1 tie 1]
    dict get [judge $states] misses
} -match glob -result {{tie high with EN low at * us}}

test ctrl-2.10 {READY in a run that must stop short} -body {
    set states [calibration 40.7 none]
    set states [alter $states end ready 1]
    dict get [judge $states {ready 0}] misses
} -result {{READY with the search unfinished}}

test ctrl-2.11 {a clock that never stopped inside a search} -body {
    dict get [judge [calibration 40.7 40.6] {ready 1 stop 1}] misses
} -result {{the clock never stopped inside a search}}

test ctrl-2.12 {an EN that never fell inside a search} -body {
    dict get [judge [calibration 40.7 40.6] {ready 1 drop 1}] misses
} -result {{EN never fell inside a search}}

test ctrl-2.13 {a second pass that stays on one code} -body {
    set states [lmap state [calibration 40.7 40.6] {
        expr {[dict get $state cmpmode] && [dict get $state iheld] == 10.0 ? [dict set state trim 40] : $state}
    }]
    lsearch -inline -glob [dict get [judge $states] misses] "*step*"
} -result {the second pass tries only code 40, so the model gives no step}

# TRIAL CLOCKS
proc clocks {states args} {
    dict get [ctrl_judge [ctrl_decode $::names [rows $states {*}$args] 1.8] {ready 1}] clocks
}

proc with_eq {states index} {
    alter $states [expr {[lsearch -exact [lmap state $states {dict get $state equal}] 1] + $index}] equal 1
}

test ctrl-4.1 {four-clock trials} -body {
    clocks [calibration 40.7 40.6]
} -result {{4 4 4 4 4} {4 4 4 4}}

test ctrl-4.2 {five-clock trials} -body {
    ctrl_clock_counts [list [clocks [calibration 40.7 40.6 9.0 10.0 0.8 5]]]
} -result 5

test ctrl-4.3 {eight-clock trials} -body {
    ctrl_clock_counts [list [clocks [calibration 40.7 40.6 9.0 10.0 0.8 8]]]
} -result 8

test ctrl-4.4 {clocks, not samples: eight samples a cycle count as four} -body {
    clocks [calibration 40.7 40.6] {-0.45 -0.35 -0.25 -0.15 0.05 0.15 0.25 0.35} {1.8 1.8 1.8 1.8 0 0 0 0}
} -result {{4 4 4 4 4} {4 4 4 4}}

test ctrl-4.5 {counted from the rise of EQ: EQ held two clocks of four} -body {
    lindex [clocks [with_eq [calibration 40.7 40.6] 1]] 0
} -result {4 4 4 4 4}

test ctrl-4.6 {a trial with EQ raised again a clock early} -body {
    lindex [clocks [with_eq [calibration 40.7 40.6] 3]] 0
} -result {3 5 4 4 4}

test ctrl-4.7 {the last trial ends where compare mode does} -body {
    set states [calibration 40.7 40.6]
    set last [lindex [lsearch -all -exact [lmap state $states {dict get $state cmpmode}] 1] end]
    lindex [clocks [alter $states $last cmpmode 0 tie 0]] 1
} -result {4 4 4 3}

test ctrl-4.8 {a count that differs is found in either order} -body {
    list [ctrl_clock_counts {{{4 4 5} {4}}}] [ctrl_clock_counts {{{5 4 4} {4}}}] [ctrl_clock_counts {{{4 4}} {{3 4}}}]
} -result {{4 5} {4 5} {3 4}}

test ctrl-4.9 {no finished trial} -body {
    ctrl_clock_counts {{{} {}} {}}
} -returnCodes error -result {no trial ran to its end}

test ctrl-4.10 {a garbled count} -body {
    ctrl_clock_counts {{{4 4.0 4}}}
} -returnCodes error -result {'4.0' is not a clock count}

test ctrl-4.11 {no EQ column} -body {
    ctrl_decode [lreplace $names 6 6 v(eq)] [rows [calibration 40.7 40.6]] 1.8
} -returnCodes error -result {no column v(equal)}

# UNUSABLE INPUT
test ctrl-3.1 {missing file} -body {
    ctrl_read [file join $scratch absent.dat]
} -returnCodes error -match glob -result {cannot read */absent.dat}

test ctrl-3.2 {empty file} -body {
    ctrl_read [write ""]
} -returnCodes error -match glob -result {*is empty}

test ctrl-3.3 {garbled number} -body {
    ctrl_read [write " time v(clk)\n0 0\n1e-06 1.8O\n"]
} -returnCodes error -result "[file join $scratch run.dat]: line 3: '1.8O' is not a number"

test ctrl-3.4 {short line} -body {
    ctrl_read [write " time v(clk)\n0 0\n1e-06\n"]
} -returnCodes error -match glob -result {*line 3 has 1 fields for 2 columns}

test ctrl-3.5 {no header} -body {
    ctrl_read [write "0 0\n1e-06 1.8\n"]
} -returnCodes error -match glob -result {*line 1 has no column names}

test ctrl-3.6 {missing column} -body {
    ctrl_decode [lreplace $names 14 14 v(vout)] [rows [calibration 40.7 40.6]] 1.8
} -returnCodes error -result {no column v(vnet)}

test ctrl-3.7 {samples in swapped order} -body {
    set rows [rows [calibration 40.7 40.6]]
    set row [lindex $rows 20]
    lset rows 20 [lindex $rows 21]
    lset rows 21 $row
    ctrl_decode $names $rows 1.8
} -returnCodes error -match glob -result {time does not increase at *}

test ctrl-3.8 {a clock that never rises} -body {
    set rows [lmap row [rows [calibration 40.7 40.6]] {lset row 1 0.0}]
    ctrl_decode $names $rows 1.8
} -returnCodes error -result {the clock never rises}

test ctrl-3.9 {header only} -body {
    lassign [ctrl_read [write " [join $names " "]\n"]] columns rows
    ctrl_decode $columns $rows 1.8
} -returnCodes error -result {0 samples}

file delete -force $scratch
cleanupTests
