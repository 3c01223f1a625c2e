set script_name decide
source [file join [file dirname [info script]] wrdata.tcl]

# TRIALS
# Each trial starts where EQ falls and runs to the next rise of EQ or the end of the table. Its
# input is the stimulus at the release, and OUT must end above VG for a positive one and below
# for a negative one. The decision time is the last crossing of VG after the release, or zero
# where OUT is already on its final side at the release. A trial that ends on the wrong side
# counts its whole length and is marked undecided.
proc decide_trials {names rows} {
    set columns [column_indices $names {time v(equal) v(stim) v(aout) v(vg)}]
    if {[llength $rows] < 2} {
        error "[llength $rows] samples"
    }
    set times {}
    set equal {}
    set stim {}
    set difference {}
    foreach row $rows {
        lassign [lmap index $columns {lindex $row $index}] time eq input out vg
        if {[llength $times] && $time <= [lindex $times end]} {
            error "time does not increase at $time s"
        }
        lappend times $time
        lappend equal $eq
        lappend stim $input
        lappend difference [expr {$out - $vg}]
    }

    set half [expr {[tcl::mathfunc::max {*}$equal] / 2.0}]
    if {$half <= 0} {
        error "EQ never rises"
    }
    set releases {}
    set rises {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [expr {[lindex $equal $i-1] >= $half}]
        set after [expr {[lindex $equal $i] >= $half}]
        if {$before && !$after} {
            lappend releases $i
        } elseif {!$before && $after} {
            lappend rises $i
        }
    }
    if {![llength $releases]} {
        error "EQ never falls"
    }

    set trials {}
    foreach release $releases {
        set end [expr {[llength $times] - 1}]
        foreach rise $rises {
            if {$rise > $release} {
                set end [expr {$rise - 1}]
                break
            }
        }
        if {$end <= $release} {
            error "no samples after the release at [lindex $times $release] s"
        }
        set t0 [lindex $times $release-1]
        set t1 [lindex $times $release]
        set e0 [lindex $equal $release-1]
        set e1 [lindex $equal $release]
        set released [expr {$t0 + ($t1 - $t0) * ($e0 - $half) / ($e0 - $e1)}]
        set input [lindex $stim $release]
        if {$input == 0} {
            error "no input at the release at $released s"
        }
        set sign [expr {$input > 0 ? 1 : -1}]

        # last sample off the final side
        set outside -1
        for {set i $release} {$i <= $end} {incr i} {
            if {$sign * [lindex $difference $i] <= 0} {
                set outside $i
            }
        }
        if {$outside == $end} {
            set decided 0
            set time [expr {[lindex $times $end] - $released}]
        } elseif {$outside < 0} {
            set decided 1
            set time 0.0
        } else {
            set decided 1
            set d0 [lindex $difference $outside]
            set d1 [lindex $difference $outside+1]
            set t0 [lindex $times $outside]
            set t1 [lindex $times $outside+1]
            set crossed [expr {$d1 == $d0 ? $t1 : $t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
            set time [expr {max(0.0, $crossed - $released)}]
        }
        lappend trials [dict create release $released sign $sign decided $decided time $time]
    }
    return $trials
}

# FIGURES
# Worst decision time for each sign of input and over both, in us.
proc decide_figures {trials} {
    set figures {}
    foreach sign {1 -1} name {decide_above_us decide_below_us} {
        set times [lmap trial $trials {expr {[dict get $trial sign] == $sign ? [dict get $trial time] : [continue]}}]
        if {![llength $times]} {
            error "no trial [expr {$sign > 0 ? "above" : "below"}] the trip point"
        }
        dict set figures $name [expr {1e6 * [tcl::mathfunc::max {*}$times]}]
    }
    dict set figures decide_us [expr {max([dict get $figures decide_above_us], [dict get $figures decide_below_us])}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    lassign [read_table [file join $env(SIGNOFF_DIR) decide.dat]] names rows
    if {[catch {decide_figures [set trials [decide_trials $names $rows]]} figures]} {
        fail $figures
    }
    foreach trial $trials {
        puts [format "trial released at %.3f us, input %s: %s after %.3f us" [expr {1e6 * [dict get $trial release]}] \
            [expr {[dict get $trial sign] > 0 ? "above" : "below"}] \
            [expr {[dict get $trial decided] ? "decided" : "UNDECIDED"}] [expr {1e6 * [dict get $trial time]}]]
    }
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
