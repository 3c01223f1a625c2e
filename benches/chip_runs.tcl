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

# Every node voltage of an analysis's last point, as node sets for the next deck. wrdata puts
# the scale first and repeats it among the vectors of a transient or a sweep.
proc nodesets_in {path} {
    lassign [read_table $path] names rows
    set nodesets {}
    foreach node [lrange $names 1 end] volts [lrange [lindex $rows end] 1 end] {
        if {[string first "#" $node] < 0 && $node ni {time temp-sweep v-sweep i-sweep}} {
            lappend nodesets ".nodeset v($node)=$volts"
        }
    }
    return $nodesets
}

# Operating points of the chip deck common at a held code with the clock stopped, one ngspice
# process a temperature, each seeded with every node of its neighbour: from the start node sets up
# from 27 C to the hottest point, then from 27 C down to the coldest. In the compatibility mode
# that signoff sets (hsa) an operating point is solved from scratch otherwise, and with the
# start-up attached it can land on the chip switched off. From a neighbour Newton stops early
# at the default reltol, so these points use 1e-6. Returns a dict of temperature and outputs.
proc held_code_walk {common code points start} {
    global dir
    set outputs {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2}
    set sources {vsrc1 vsrc2 vsrc3 vsrc4 vsnk1 vsnk2}
    set hot [lsort -real [lmap point $points {expr {$point >= 27 ? $point : [continue]}}]]
    set cold [lsort -real -decreasing [lmap point $points {expr {$point < 27 ? $point : [continue]}}]]
    if {[lindex $hot 0] != 27} {
        fail "the temperature walk needs a point at 27 C"
    }
    set walk {}
    foreach leg [list $hot $cold] {
        set previous [expr {[dict exists $walk 27] ? [dict get $walk 27 nodesets] : $start}]
        foreach point $leg {
            set tag [string map {- m} held_$point]
            set lines [list $common ".param force=1 code=$code clkon=0" ".options reltol=1e-6" \
                {*}$previous ".control" "set num_threads=1" "option temp=$point" "op"]
            foreach output $outputs source $sources {
                lappend lines "let $output = i($source)"
            }
            lappend lines "let vg = v(xana.vg)" "print [join $outputs] vg" "set wr_singlescale" \
                "set wr_vecnames" "wrdata [file join $dir nodes_$tag.dat] all" "quit" ".endc" ".end" ""
            set figures [run_deck $tag [join $lines "\n"]]

            # The chip must be on: every output near its 10 uA, not the start-up's zero state.
            foreach output $outputs {
                if {![dict exists $figures $output]} {
                    fail "the operating point at $point C printed no $output"
                }
                set magnitude [expr {abs([dict get $figures $output])}]
                if {$magnitude < 5e-6 || $magnitude > 20e-6} {
                    fail "$output is [format %.4g $magnitude] A at $point C, so the operating point is not the running chip"
                }
            }
            set previous [nodesets_in [file join $dir nodes_$tag.dat]]
            dict set walk $point [dict merge [dict filter $figures key {*}$outputs vg] [list nodesets $previous]]
        }
    }
    return $walk
}
