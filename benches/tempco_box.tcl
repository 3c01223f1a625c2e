proc fail {message} {
    puts stderr "tempco_box: $message"
    exit 1
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.
proc read_table {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set names {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$names eq ""} {
            if {[string is double -strict [lindex $fields 0]]} {
                fail "$path: line $number has no column names"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $number has [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                fail "$path: line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {$names eq ""} {
        fail "$path is empty"
    }
    return [list $names $rows]
}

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
