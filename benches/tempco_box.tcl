set script_name tempco_box
source [file join [file dirname [info script]] wrdata.tcl]

# BOX METHOD
if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
lassign [read_table [file join $env(SIGNOFF_DIR) tempco.dat]] names rows

if {[llength $names] < 2} {
    fail "tempco.dat has no output column"
}
if {[llength $rows] < 2} {
    fail "tempco.dat needs two temperatures or more, and has [llength $rows]"
}
set span [expr {abs([lindex $rows end 0] - [lindex $rows 0 0])}]
if {$span == 0} {
    fail "the temperature does not change"
}

set results {}
for {set column 1} {$column < [llength $names]} {incr column} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $column]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    # A current that crosses zero has no meaningful magnitude.
    if {$low * $high <= 0} {
        fail "[lindex $names $column] reaches or crosses zero"
    }
    set magnitudes [lmap value $values {expr {abs($value)}}]
    set low [tcl::mathfunc::min {*}$magnitudes]
    set high [tcl::mathfunc::max {*}$magnitudes]
    set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$magnitudes]] / [llength $magnitudes]}]
    lappend results [expr {($high - $low) / ($mean * $span) * 1e6}]
}

# REPORT
puts [format "tempco_ppm = %.6g" [tcl::mathfunc::max {*}$results]]
set index 0
foreach result $results {
    incr index
    puts [format "tempco_out%d_ppm = %.6g" $index $result]
}
