proc fail {message} {
    puts stderr "$::script_name: $message"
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

# Whole text of a file.
proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
