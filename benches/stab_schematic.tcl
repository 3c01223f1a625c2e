# Loop gain of the stab bench on the schematic netlists of every block, drawn ones included.
# The signoff netlist supplies the kit cells only.
set script_name stab_schematic
source [file join [file dirname [info script]] wrdata.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

# DECK
# stab.sp is used as it stands, but for its includes, which name files beside it.
set bench [slurp benches/stab.sp]
set include ".include ../build/watrim_analog.spice"
if {[string first $include $bench] < 0} {
    fail "benches/stab.sp no longer includes the analog top as expected"
}
set blocks ".include loop_blocks.spice"
if {[string first $blocks $bench] < 0} {
    fail "benches/stab.sp no longer includes the loop's blocks as expected"
}
set deck [string map [list $include [join [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join [pwd] build watrim_analog.spice]"] "\n"] \
    $blocks ".include [file join [pwd] benches loop_blocks.spice]"] $bench]
set path [file join $env(SIGNOFF_DIR) stab_schematic.sp]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# RUN
set log [file join $env(SIGNOFF_DIR) stab_schematic.log]
# The deck writes its loop.dat into the folder that ngspice starts in.
cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
    fail "ngspice: $message"
}
set text [slurp $log]
if {[regexp -line {^.*(Error|error:).*$} $text line]} {
    fail "ngspice: $line"
}
if {![regexp -line {^pm_deg\s+=\s+(\S+)} $text all pm]} {
    fail "ngspice printed no pm_deg"
}
foreach {all key value} [regexp -all -inline -line {^(dc_gain_db|ugf_hz|pm_deg)\s+=\s+(\S+)} $text] {
    puts "$key = $value"
}
