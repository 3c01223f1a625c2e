set script_name tempco_box
source [file join [file dirname [info script]] wrdata.tcl]

# PEAK
# Temperature of the largest magnitude: the vertex of the parabola through the largest point and
# its two neighbours, or the end point where the largest lies at an end.
proc peak_temperature {temperatures magnitudes} {
    set top 0
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        if {[lindex $magnitudes $index] > [lindex $magnitudes $top]} {
            set top $index
        }
    }
    if {$top == 0 || $top == [llength $magnitudes] - 1} {
        return [lindex $temperatures $top]
    }
    lassign [lrange $temperatures [expr {$top - 1}] [expr {$top + 1}]] x0 x1 x2
    lassign [lrange $magnitudes [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    return [expr {-$b / (2.0 * $a)}]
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

# Rows in temperature order, so that a peak's neighbours are its neighbours in temperature.
set rows [lsort -real -index 0 $rows]
set temperatures [lmap row $rows {lindex $row 0}]

set results {}
set peaks {}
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
    lappend peaks [peak_temperature $temperatures $magnitudes]
}

# REPORT
set worst 0
for {set index 1} {$index < [llength $results]} {incr index} {
    if {[lindex $results $index] > [lindex $results $worst]} {
        set worst $index
    }
}
puts [format "tempco_ppm = %.6g" [lindex $results $worst]]
puts [format "peak_temp_c = %.4g" [lindex $peaks $worst]]
set index 0
foreach result $results {
    incr index
    puts [format "tempco_out%d_ppm = %.6g" $index $result]
}
