# Unknown outputs of the controller in Icarus, after reset and again after EN rises.
set script_name ctrl_reset
source [file join [file dirname [info script]] wrdata.tcl]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join [pwd] build ctrl_reset]}]
file mkdir $dir
set program [file join $dir ctrl_reset.vvp]
set log [file join $dir ctrl_reset.log]

# RUN
if {[catch {exec iverilog -g2012 -o $program rtl/watrim_ctrl.sv benches/ctrl_reset.sv 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $program > $log 2>@1} message]} {
    fail "vvp: $message"
}
set text [slurp $log]
if {![regexp -line {^done$} $text]} {
    fail "the test did not run to its end; see $log"
}

# UNKNOWN OUTPUTS
set unknown 0
foreach point {reset enabled} {
    foreach output {hold tie cmpmode eq trim ready} {
        set found [regexp -all -inline -line "^$point $output (\\S+)\$" $text]
        if {[llength $found] != 2} {
            fail "[expr {[llength $found] / 2}] lines for $output at $point in $log"
        }
        set value [lindex $found 1]
        if {![regexp {^[01xzXZ]+$} $value]} {
            fail "$output at $point reads '$value'"
        }
        if {[regexp {[xzXZ]} $value]} {
            puts stderr "$output is $value at $point"
            incr unknown
        }
    }
}
puts "unknown_outputs = $unknown"
