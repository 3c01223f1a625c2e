set ctrl_columns {time v(clk) v(en) v(hold) v(tie) v(cmpmode) v(equal) v(ready)
    v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vnet) v(iheld) v(icore)}
set ctrl_outputs {hold tie cmpmode equal ready trim}

# READING
# These procedures raise an error on input they cannot judge, which fails the whole bench.
source [file join [file dirname [info script]] wrdata.tcl]

proc ctrl_read {path} {
    parse_table $path
}

# DECODING
# The state of a clock cycle is the last sample before the rising edge that ends it; the last
# sample of the run is the state after the last edge.
proc ctrl_decode {names rows vdd} {
    set columns [column_indices $names $::ctrl_columns]
    if {[llength $rows] < 2} {
        error "[llength $rows] samples"
    }

    set half [expr {$vdd / 2.0}]
    set samples {}
    set previous -Inf
    foreach row $rows {
        lassign [lmap index $columns {lindex $row $index}] \
            time clk en hold tie cmpmode equal ready d0 d1 d2 d3 d4 d5 vnet iheld icore
        if {$time <= $previous} {
            error "time does not increase at $time s"
        }
        set previous $time
        set trim 0
        foreach bit [list $d5 $d4 $d3 $d2 $d1 $d0] {
            set trim [expr {2 * $trim + ($bit > $half)}]
        }
        set sample [dict create time $time clock $clk clk [expr {$clk > $half}] en [expr {$en > $half}] trim $trim \
            vnet $vnet iheld $iheld icore $icore]
        foreach name {hold tie cmpmode equal ready} {
            dict set sample $name [expr {[set $name] > $half}]
        }
        lappend samples $sample
    }

    # CLOCK EDGES
    set edges {}
    for {set i 1} {$i < [llength $samples]} {incr i} {
        if {![dict get [lindex $samples $i-1] clk] && [dict get [lindex $samples $i] clk]} {
            lappend edges $i
        }
    }
    if {![llength $edges]} {
        error "the clock never rises"
    }

    # CHANGES AWAY FROM AN EDGE
    # The first sample is the library's state before its reset, and the two samples after an
    # edge may still show the outputs moving. EN low resets the outputs at once.
    set near {}
    foreach i $edges {
        dict set near $i 1
        dict set near [expr {$i + 1}] 1
    }
    set glitches {}
    for {set i 2} {$i < [llength $samples]} {incr i} {
        set before [lindex $samples $i-1]
        set after [lindex $samples $i]
        if {[dict exists $near $i] || ![dict get $before en] || ![dict get $after en]} {
            continue
        }
        foreach name $::ctrl_outputs {
            if {[dict get $before $name] != [dict get $after $name]} {
                lappend glitches [dict get $after time]
                break
            }
        }
    }

    # STATES
    set states {}
    foreach i $edges {
        set state [lindex $samples $i-1]
        set after [lindex $samples $i]
        set t0 [dict get $state time]
        set v0 [dict get $state clock]
        dict set state edge [expr {$t0 + ([dict get $after time] - $t0) * ($half - $v0) / ([dict get $after clock] - $v0)}]
        lappend states $state
    }
    set state [lindex $samples end]
    dict set state edge ""
    lappend states $state

    # TRIALS AND PASSES
    # A trial starts in the cycle where EQ rises and ends at the edge after which EQ rises
    # again or CMPMODE falls, so its clocks are the cycles between. The controller keeps the
    # trial's bit when the code after that edge is not below the trial code.
    set passes {}
    set pass ""
    set trial ""
    set period 0
    set enabled 0
    set loop ""
    set last [expr {[llength $states] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set state [lindex $states $k]
        if {![dict get $state en]} {
            if {$pass ne ""} {
                dict set pass end aborted
                lappend passes $pass
                set pass ""
            }
            set trial ""
            set enabled 0
            set loop ""
            continue
        }
        if {!$enabled} {
            incr period
            set enabled 1
        }
        if {![dict get $state hold] && ![dict get $state cmpmode]} {
            set loop $state
        }
        if {[dict get $state cmpmode] && $pass eq ""} {
            set pass [dict create period $period start [dict get $state time] end open trials {} result "" \
                loop_code "" loop_current ""]
            if {$loop ne ""} {
                dict set pass loop_code [dict get $loop trim]
                dict set pass loop_current [dict get $loop icore]
            }
        }
        if {$pass eq ""} {
            continue
        }
        set rising [expr {[dict get $state equal] && ($k == 0 || ![dict get [lindex $states $k-1] equal])}]
        if {$rising} {
            set trial [dict create codes {} held [dict get $state iheld]]
        }
        if {$trial ne ""} {
            dict lappend trial codes [dict get $state trim]
        }
        if {$k == $last} {
            break
        }
        set next [lindex $states $k+1]
        if {![dict get $next en]} {
            continue
        }
        if {$trial ne "" && (([dict get $next equal] && ![dict get $state equal]) || ![dict get $next cmpmode])} {
            dict set trial clocks [llength [dict get $trial codes]]
            dict set trial time [dict get $state edge]
            dict set trial code [dict get $state trim]
            dict set trial vnet [dict get $state vnet]
            dict set trial answer [expr {[dict get $state vnet] < 0}]
            dict set trial decision [expr {[dict get $next trim] >= [dict get $state trim]}]
            dict lappend pass trials $trial
            set trial ""
        }
        if {![dict get $next cmpmode]} {
            dict set pass end complete
            dict set pass result [dict get $next trim]
            lappend passes $pass
            set pass ""
            set trial ""
        }
    }
    if {$pass ne ""} {
        lappend passes $pass
    }
    return [dict create states $states passes $passes periods $period glitches $glitches]
}

# JUDGING
# The model's own comparison voltages in the second pass give its step and the code at which
# VNET crosses zero, so the nearest code needs none of the model's parameters. expect holds
# ready (1 when the run must end calibrated), and may hold stop or drop (1 when the clock stops,
# or EN falls, inside a search).
proc ctrl_judge {decoded expect} {
    set misses {}
    set states [dict get $decoded states]
    set passes [dict get $decoded passes]
    set periods [dict get $decoded periods]

    foreach time [dict get $decoded glitches] {
        lappend misses [format "outputs changed at %.3f us with no clock edge" [expr {$time * 1e6}]]
    }

    # RESET
    set reported 0
    foreach state $states {
        if {[dict get $state en]} {
            set reported 0
            continue
        }
        set active [lmap name {hold tie cmpmode equal ready} {expr {[dict get $state $name] ? $name : [continue]}}]
        if {[llength $active] && !$reported} {
            lappend misses [format "%s high with EN low at %.3f us" [join $active ", "] [expr {[dict get $state time] * 1e6}]]
            set reported 1
        }
    }

    # DECISIONS
    foreach pass $passes {
        foreach trial [dict get $pass trials] {
            set at [expr {[dict get $trial time] * 1e6}]
            set code [dict get $trial code]
            if {[llength [lsort -unique [dict get $trial codes]]] > 1} {
                lappend misses [format "the code moved during the trial ending at %.3f us: %s" $at [dict get $trial codes]]
            }
            if {abs([dict get $trial vnet]) < 0.1} {
                lappend misses [format "VNET is %.3f mV at code %d, %.3f us: too near the comparator's threshold to judge" \
                    [dict get $trial vnet] $code $at]
            } elseif {[dict get $trial decision] != [dict get $trial answer]} {
                lappend misses [format "code %d at %.3f us kept %d where the model answers %d (VNET %.3f mV)" \
                    $code $at [dict get $trial decision] [dict get $trial answer] [dict get $trial vnet]]
            }
        }
        if {[dict get $pass end] eq "complete"} {
            set held [dict get [lindex [dict get $pass trials] 0] held]
            set current [dict get $pass loop_current]
            if {$current eq "" || abs($held - $current) > 1e-3 * abs($current)} {
                lappend misses [format "the pass from %.3f us holds %s uA, not the closed loop's %s uA" \
                    [expr {[dict get $pass start] * 1e6}] $held $current]
            }
        }
    }

    # PREMISES
    if {[dict exists $expect stop] && [dict get $expect stop]} {
        set paused 0
        for {set k 1} {$k < [llength $states] - 1} {incr k} {
            set state [lindex $states $k]
            set gap [expr {[dict get $state edge] - [dict get [lindex $states $k-1] edge]}]
            if {$gap > 1.5e-6 && [dict get $state cmpmode]} {
                set paused 1
            }
        }
        set state [lindex $states end]
        set gap [expr {[dict get $state time] - [dict get [lindex $states end-1] edge]}]
        if {$gap > 1.5e-6 && [dict get $state cmpmode]} {
            set paused 1
        }
        if {!$paused} {
            lappend misses "the clock never stopped inside a search"
        }
    }
    if {[dict exists $expect drop] && [dict get $expect drop]} {
        if {![llength [lsearch -all -exact [lmap pass $passes {dict get $pass end}] aborted]]} {
            lappend misses "EN never fell inside a search"
        }
    }

    set final [lindex $states end]
    set code [dict get $final trim]
    set clocks [lmap pass $passes {lmap trial [dict get $pass trials] {dict get $trial clocks}}]
    set result [dict create final $code expected "" checked "" clocks $clocks misses {}]
    if {![dict get $expect ready]} {
        if {[dict get $final ready]} {
            lappend misses "READY with the search unfinished"
        }
        dict set result misses $misses
        return $result
    }

    # CALIBRATION IN THE LAST ENABLE PERIOD
    set last [lmap pass $passes {expr {[dict get $pass period] == $periods && [dict get $pass end] eq "complete" ? $pass : [continue]}}]
    set counts [lmap pass $last {llength [dict get $pass trials]}]
    if {$counts ne {5 4}} {
        lappend misses "the last enable ran passes of [expr {[llength $counts] ? [join $counts " and "] : "no"}] trials, not 5 then 4"
        dict set result misses $misses
        return $result
    }
    lassign $last first second
    if {[dict get $second loop_code] ne [dict get $first result]} {
        lappend misses "the second pass follows a closed loop at code [dict get $second loop_code], not the first result [dict get $first result]"
    }

    set trials [lsort -integer -index 1 [lmap trial [dict get $second trials] {list [dict get $trial vnet] [dict get $trial code]}]]
    lassign [lindex $trials 0] low_vnet low_code
    lassign [lindex $trials end] high_vnet high_code
    if {$high_code == $low_code} {
        lappend misses "the second pass tries only code $low_code, so the model gives no step"
        dict set result misses $misses
        return $result
    }
    set step [expr {($high_vnet - $low_vnet) / ($high_code - $low_code)}]
    lassign [lindex [lsort -real -index 0 [lmap trial $trials {list [expr {abs([lindex $trial 0])}] {*}$trial}]] 0] magnitude vnet nearest
    set crossing [expr {$nearest - $vnet / $step}]
    set expected [expr {min(63, max(0, int(ceil($crossing)) - 1))}]
    dict set result expected $expected
    set fraction [expr {$crossing - floor($crossing)}]
    if {$crossing > 0 && $crossing < 64 && min($fraction, 1 - $fraction) < 0.2} {
        lappend misses [format "the null lies %.2f steps from a code boundary" [expr {min($fraction, 1 - $fraction)}]]
    }

    if {$code != $expected} {
        lappend misses "final code $code, the model's nearest $expected"
    }
    if {![dict get $final ready]} {
        lappend misses "no READY at the end"
    }

    # AFTER READY
    set first 0
    for {set k 1} {$k < [llength $states]} {incr k} {
        if {[dict get [lindex $states $k] en] && ![dict get [lindex $states $k-1] en]} {
            set first $k
        }
    }
    set after {}
    set early 0
    set decided [dict get [lindex [dict get $second trials] end] time]
    foreach state [lrange $states $first end] {
        if {[dict get $state ready] || [llength $after]} {
            if {![llength $after] && [dict get $state time] < $decided} {
                set early 1
            }
            lappend after [lmap name $::ctrl_outputs {dict get $state $name}]
        }
    }
    if {$early} {
        lappend misses "READY before the second pass ended"
    }
    if {[llength $after] < 10} {
        lappend misses "[llength $after] clock cycles after READY, too few to show the code held"
    } elseif {[llength [lsort -unique $after]] > 1 || [lindex $after 0] ne [list 0 0 0 0 1 $code]} {
        lappend misses "the outputs moved after READY, or the loop is not closed: [lsort -unique $after]"
    }

    if {![llength $misses]} {
        dict set result checked $code
    }
    dict set result misses $misses
    return $result
}

# TRIAL CLOCKS
# The distinct clock counts, least first, of every trial in a list of runs, each run a list of
# passes and each pass a list of its trials' counts.
proc ctrl_clock_counts {runs} {
    set counts [concat {*}[concat {*}$runs]]
    if {![llength $counts]} {
        error "no trial ran to its end"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "'$count' is not a clock count"
        }
    }
    lsort -integer -unique $counts
}
