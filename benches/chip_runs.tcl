# Needs wrdata.tcl and a global dir, the run folder.

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The analog top alone: its blocks come from the signoff netlist, drawn ones extracted.
proc top_subckt {path} {
    set keep 0
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {[string match -nocase ".subckt watrim_analog *" $line]} {
            set keep 1
        }
        if {$keep} {
            lappend lines $line
            if {[string match -nocase ".ends*" $line]} {
                return [join $lines "\n"]
            }
        }
    }
    fail "$path has no .subckt watrim_analog"
}

# Runs one deck and returns its figures as a dict.
proc run_deck {name text} {
    global dir
    spit [file join $dir $name.sp] $text
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1} message]} {
        fail "ngspice $name: $message"
    }
    set log [slurp [file join $dir $name.log]]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        fail "ngspice $name: $line"
    }
    return [figures_in $log]
}

# Compiles model/watrim.va into the run folder and returns the library's path.
proc compile_model {root} {
    global dir
    set osdi [file join $dir watrim.osdi]
    if {[catch {exec openvaf [file join $root model watrim.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        fail "openvaf: $message"
    }
    return $osdi
}

# The chip with its controller, the trim code forced or from the controller, and the loads.
proc chip_deck {title root} {
    return [join [list \
        "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [string map [list {$ROOT} $root] [slurp spice/watrim_logic.spice]] \
        [top_subckt build/watrim_analog.spice] \
        ".param tramp=10u" \
        [slurp benches/tempco_chip.spice] \
        [slurp benches/ramp_loads.spice]] "\n"]
}
