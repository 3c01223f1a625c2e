set script_name flow
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] chip_runs.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}
set threads 2

proc tail {path {count 30}} {
    if {![file readable $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [slurp $path]] "\n"] end-[expr {$count - 1}] end] "\n"]
}

# CORNERS
# The chip runs at 1.62 to 1.98 V and -40 to 85 C. ss_n40C_1v60 is the nearest ss view below
# 1.62 V, and slower than ss_100C_1v60 on this design. ff_n40C_1v95 is taken for hold rather than
# ff_100C_1v95, because at 1.95 V the cells are fastest cold, and 100 C lies outside the range.
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libs [dict create \
    slow [file join $lib_dir sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
dict for {corner lib} $libs {
    if {![file readable $lib]} {
        fail "no $corner Liberty $lib"
    }
}

# RUN FOLDER
# A rerun starts from synthesis, so no result of an older configuration is kept.
file mkdir $dir
foreach folder {logs objects reports results} {
    file delete -force [file join $dir $folder]
}

# CONSTRAINTS
# The inputs come from analog blocks and the outputs switch analog nodes, so each side gets
# half the period. en resets the synchroniser asynchronously, core_ok passes two flops and cmp
# is sampled directly after four clocks of settling, so all three are timed as plain inputs.
set sdc [file join $dir watrim_ctrl.sdc]
spit $sdc {create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set inputs [get_ports {en cmp core_ok}]
set_input_delay -clock clk -max 500 $inputs
set_input_delay -clock clk -min 0 $inputs

# a buf_2 and an inv_2 at each output, and the wire to the switch
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 500 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
}

# DESIGN CONFIG
set config [file join $dir config.mk]
spit $config [string map [list @ROOT@ $root @SDC@ $sdc @SLOW@ [dict get $libs slow] @FAST@ [dict get $libs fast]] {export DESIGN_NAME = watrim_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = @ROOT@/rtl/watrim_ctrl.sv
export SDC_FILE = @SDC@

export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
}]

# FLOW
# A make that calls this script hands its flags down, so they are cleared for ORFS.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set log [file join $dir flow.log]
cd $dir
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$dir \
        NUM_CORES=$threads finish >& $log} message]} {
    puts stderr [tail $log]
    fail "ORFS stopped, see $log"
}
set results [file join $dir results sky130hd watrim_ctrl base]
foreach name {6_final.odb 6_final.spef} {
    if {![file readable [file join $results $name]]} {
        fail "ORFS wrote no $name"
    }
}

# ROUTING DRC
# The router's last iteration is the one left in the database.
set route_log [file join $dir logs sky130hd watrim_ctrl base 5_2_route.log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [slurp $route_log]]
if {$counts eq ""} {
    fail "$route_log gives no violation count"
}
set drc [lindex $counts end]

# TIMING
# One session per corner with only its own Liberty loaded, on the flow's extraction.
set slack {}
set electrical 0
dict for {corner lib} $libs {
    set script [file join $dir sta_$corner.tcl]
    spit $script [string map [list @LIB@ $lib @RESULTS@ $results @SDC@ $sdc] {read_liberty @LIB@
read_db @RESULTS@/6_final.odb
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @RESULTS@/6_final.spef

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_ns = [sta::worst_slack -max]"
puts "hold_ns = [sta::worst_slack -min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_nets = [check_antennas]"
}]
    set sta_log [file join $dir sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads $threads -exit $script >& $sta_log} message]} {
        puts stderr [tail $sta_log]
        fail "OpenROAD stopped at the $corner corner, see $sta_log"
    }
    set text [slurp $sta_log]
    set figures {}
    foreach name {setup_ns hold_ns slew_violations cap_violations fanout_violations antenna_nets} {
        if {![regexp -line "^$name = (\\S+)\$" $text all value] || ![string is double -strict $value]} {
            fail "$sta_log gives no $name"
        }
        dict set figures $name $value
    }

    # an unconstrained design reports an infinite slack
    foreach name {setup_ns hold_ns} {
        if {abs([dict get $figures $name]) > 1000} {
            fail "$sta_log: $name is [dict get $figures $name], no path is timed"
        }
    }
    dict set slack $corner [expr {min([dict get $figures setup_ns], [dict get $figures hold_ns])}]
    incr electrical [expr {int([dict get $figures slew_violations] + [dict get $figures cap_violations] \
        + [dict get $figures fanout_violations])}]
    set antenna [expr {int([dict get $figures antenna_nets])}]
}

# FIGURES
# violations counts the router's DRC, the nets that break the antenna rule and the slew,
# capacitance and fanout violations at both corners.
puts "violations = [expr {$drc + $antenna + $electrical}]"
puts "slack_slow_ns = [format %.3f [dict get $slack slow]]"
puts "slack_fast_ns = [format %.3f [dict get $slack fast]]"
