# Least squares over rows of {y x1 x2 ...}: the coefficients of y = c1 x1 + c2 x2 + ...
proc least_squares {rows} {
    if {[llength $rows] == 0} {
        error "no rows to fit"
    }
    set count [expr {[llength [lindex $rows 0]] - 1}]
    if {$count < 1} {
        error "rows need a value and one term or more"
    }
    if {[llength $rows] < $count} {
        error "[llength $rows] rows cannot fit $count terms"
    }

    # NORMAL EQUATIONS
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows {
        if {[llength $row] != $count + 1} {
            error "row '$row' does not have [expr {$count + 1}] fields"
        }
        foreach field $row {
            if {![string is double -strict $field]} {
                error "'$field' is not a number"
            }
        }
        set y [lindex $row 0]
        for {set i 0} {$i < $count} {incr i} {
            set xi [lindex $row [expr {$i + 1}]]
            for {set j 0} {$j < $count} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $xi * [lindex $row [expr {$j + 1}]]}]
            }
            set normal($i,$count) [expr {$normal($i,$count) + $xi * $y}]
        }
    }

    # ELIMINATION WITH PARTIAL PIVOTING
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} {
                set pivot $i
            }
        }
        set scale 0.0
        for {set j 0} {$j < $count} {incr j} {
            set scale [expr {max($scale, abs($normal($pivot,$j)))}]
        }
        if {$scale == 0.0 || abs($normal($pivot,$k)) < 1e-12 * $scale} {
            error "the terms are not independent"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $normal($k,$j)
            set normal($k,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j <= $count} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$count)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $normal($i,$i)}]
    }
    return $result
}

# Largest relative difference, in percent, between two lists of values.
proc worst_error_pct {model reference} {
    if {[llength $model] != [llength $reference] || [llength $model] == 0} {
        error "[llength $model] model values against [llength $reference] reference values"
    }
    set worst 0.0
    foreach value $model against $reference {
        if {$against == 0} {
            error "a reference value is zero"
        }
        set worst [expr {max($worst, 100.0 * abs($value - $against) / abs($against))}]
    }
    return $worst
}
