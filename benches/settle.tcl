set script_name settle
source [file join [file dirname [info script]] wrdata.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
lassign [read_table [file join $env(SIGNOFF_DIR) settle.dat]] names rows

if {[llength $names] < 3} {
    fail "settle.dat needs time, EN and one output at least"
}
if {[llength $rows] < 2} {
    fail "settle.dat has [llength $rows] samples"
}
set times [lmap row $rows {lindex $row 0}]
for {set i 1} {$i < [llength $times]} {incr i} {
    if {[lindex $times $i] < [lindex $times $i-1]} {
        fail "time runs backwards at sample $i"
    }
}

# ENABLE EDGE
# The last rising crossing is taken, so a restart of EN is measured from its
# own edge.
set enable [lmap row $rows {lindex $row 1}]
set threshold [expr {[lindex $enable end] / 2.0}]
set enable_time ""
for {set i 1} {$i < [llength $enable]} {incr i} {
    set before [lindex $enable $i-1]
    set after [lindex $enable $i]
    if {$before < $threshold && $after >= $threshold} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        set enable_time [expr {$t0 + ($t1 - $t0) * ($threshold - $before) / ($after - $before)}]
    }
}
if {$threshold <= 0 || $enable_time eq ""} {
    fail "EN never rises"
}
if {[lindex $enable end] < [tcl::mathfunc::max {*}$enable] / 2.0} {
    fail "EN is low at the end of the run"
}

# SETTLING
# Each output's time is where it last enters the +-1% band, interpolated
# between the last sample outside and the next one.
set settle 0.0
for {set column 2} {$column < [llength $names]} {incr column} {
    set values [lmap row $rows {lindex $row $column}]
    set final [lindex $values end]
    set band [expr {0.01 * abs($final)}]
    if {$band == 0} {
        fail "[lindex $names $column] ends at zero"
    }
    set outside -1
    for {set i 0} {$i < [llength $values]} {incr i} {
        if {[lindex $times $i] >= $enable_time && abs([lindex $values $i] - $final) > $band} {
            set outside $i
        }
    }
    if {$outside < 0} {
        continue
    }
    set error0 [expr {[lindex $values $outside] - $final}]
    set error1 [expr {[lindex $values $outside+1] - $final}]
    set edge [expr {$error0 > 0 ? $band : -$band}]
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set entered [expr {$t0 + ($t1 - $t0) * ($error0 - $edge) / ($error0 - $error1)}]
    set settle [expr {max($settle, $entered - $enable_time)}]
}

puts [format "settle_us = %.6g" [expr {$settle * 1e6}]]
