proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 1
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames; the script fails on
# a table that it cannot read.
proc read_table {path} {
    if {[catch {parse_table $path} result]} {
        fail $result
    }
    return $result
}

# The same, raising an error instead.
proc parse_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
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
                error "$path: line $number has no column names"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: line $number has [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path: line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {$names eq ""} {
        error "$path is empty"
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

# One column of a table from read_table, by name.
proc column {table name} {
    lassign $table names rows
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        fail "no column $name in a table with $names"
    }
    return [lmap row $rows {lindex $row $index}]
}

# Indices of the named columns of a table's header, raising an error for one that is missing.
proc column_indices {names wanted} {
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "no column $name"
        }
        lappend columns $index
    }
    return $columns
}

# Figures printed as "name = value", one a line.
proc figures_in {text} {
    set figures {}
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        dict set figures $key $value
    }
    return $figures
}

proc read_figures {path} {
    figures_in [slurp $path]
}
