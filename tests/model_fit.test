package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] benches model_fit.tcl]

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

# KNOWN ANSWERS
test fit-line {a straight line gives back its offset and slope} -body {
    set rows [lmap x {-40 -15 10 35 60 85} {list [expr {2.5 - 0.003 * $x}] 1.0 $x}]
    rounded [least_squares $rows]
} -result {2.5 -0.003}

test fit-three-terms {VEB-like basis with unequal coefficients, in both column orders} -body {
    set forward {}
    set backward {}
    foreach t {233.15 258.15 283.15 300.15 308.15 333.15 358.15} {
        set a [expr {1.0 - $t / 300.15}]
        set b [expr {$t / 300.15}]
        set c [expr {-8.617333262e-5 * $t * log($t / 300.15)}]
        set y [expr {1.15 * $a + 0.72 * $b + 4.0 * $c}]
        lappend forward [list $y $a $b $c]
        lappend backward [list $y $c $b $a]
    }
    list [rounded [least_squares $forward]] [rounded [least_squares $backward]]
} -result {{1.15 0.72 4} {4 0.72 1.15}}

test fit-noisy {a least-squares line through points off the line} -body {
    rounded [least_squares {{1.0 1.0 0.0} {3.0 1.0 1.0} {2.0 1.0 2.0}}] 4
} -result {1.5 0.5}

test fit-through-origin {one term, dVBE against VT ln 8} -body {
    rounded [least_squares {{0.0538 0.05375} {0.0464 0.04636}}] 4
} -result {1.001}

# REFUSED INPUT
test fit-empty {no rows} -body {
    least_squares {}
} -returnCodes error -result {no rows to fit}

test fit-garbled {a field that is not a number} -body {
    least_squares {{1.0 1.0 0.0} {x 1.0 1.0} {2.0 1.0 2.0}}
} -returnCodes error -result {'x' is not a number}

test fit-short-row {a row with a field missing} -body {
    least_squares {{1.0 1.0 0.0} {3.0 1.0} {2.0 1.0 2.0}}
} -returnCodes error -match glob -result {row * does not have 3 fields}

test fit-too-few {fewer rows than terms} -body {
    least_squares {{1.0 1.0 0.0 1.0} {3.0 1.0 1.0 2.0}}
} -returnCodes error -result {2 rows cannot fit 3 terms}

test fit-dependent {two equal terms} -body {
    least_squares {{1.0 1.0 1.0} {2.0 2.0 2.0} {3.0 3.0 3.0}}
} -returnCodes error -result {the terms are not independent}

# WORST ERROR
test worst-error-picks-largest {the larger of two errors, in both orders} -body {
    list [format %.3f [worst_error_pct {10.1 9.8} {10.0 10.0}]] \
         [format %.3f [worst_error_pct {9.8 10.1} {10.0 10.0}]]
} -result {2.000 2.000}

test worst-error-sign {a model below the reference counts as much as one above} -body {
    format %.3f [worst_error_pct {9.95} {10.0}]
} -result {0.500}

test worst-error-lengths {lists of unequal length} -body {
    worst_error_pct {1.0 2.0} {1.0}
} -returnCodes error -result {2 model values against 1 reference values}

test worst-error-zero {a zero reference} -body {
    worst_error_pct {1.0} {0.0}
} -returnCodes error -result {a reference value is zero}

cleanupTests
