# Tempco of one mismatch sample with the mismatch of a single device group left on: every other
# kit device is swapped for a copy whose mismatch factor is zero. The copy still draws its random
# numbers, so each device keeps the draw of the full sample.
#   tclsh benches/tempco_groups.tcl RUN SEED OUT ?GROUP ...?
# RUN is a signoff run folder of the tempco bench at one corner without mismatch
# (OUT/spec/tempco/CORNER of signoff sim), whose header, netlist and simulator settings are used. The results go to OUT/groups.txt.
set script_name tempco_groups
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] chip_runs.tcl]

if {[llength $argv] < 3} {
    fail "usage: tclsh benches/tempco_groups.tcl RUN SEED OUT ?GROUP ...?"
}
lassign $argv run seed out
set wanted [lrange $argv 3 end]
set root [pwd]
file mkdir $out
set out [file normalize $out]

# DEVICE GROUPS
# Name, blocks (subckt name patterns) and kit devices whose mismatch stays on.
set kinds {
    pfet     {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
    pfet_lvt {sky130_fd_pr__pfet_01v8_lvt}
    nfet     {sky130_fd_pr__nfet_01v8}
    nfet_lvt {sky130_fd_pr__nfet_01v8_lvt}
    pnp      {sky130_fd_pr__pnp_05v5_W3p40L3p40}
    res      {sky130_fd_pr__res_high_po_2p85}
    cap      {sky130_fd_pr__cap_mim_m3_1}
}
set all_kinds [dict keys $kinds]
set groups [list \
    all          "*" $all_kinds \
    bg_core      bg_core $all_kinds \
    core_pnp     bg_core pnp \
    core_pfet    bg_core {pfet pfet_lvt} \
    core_res     bg_core res \
    err_amp      err_amp $all_kinds \
    amp_pfet_lvt err_amp pfet_lvt \
    amp_pfet     err_amp pfet \
    amp_nfet     err_amp nfet \
    amp_nfet_lvt err_amp nfet_lvt \
    amp_res      err_amp res \
    trim_dac     trim_dac $all_kinds \
    ptat_bias    ptat_bias $all_kinds \
    startup      startup $all_kinds \
    cal_sw       cal_sw $all_kinds \
    cas_bias     cas_bias $all_kinds \
    bias_bank    bias_bank $all_kinds \
    logic        sky130_fd_sc_hd__* $all_kinds \
    none         {} {}]

# SIMULATOR SETTINGS
# ngspice reads signoff's .spiceinit (compatibility mode hsa among others) from the run's own folder.
set init [file normalize [file join $run .. .. .. spice]]
if {![file exists [file join $init .spiceinit]]} {
    fail "no .spiceinit in $init"
}
set env(SPICE_USERINIT_DIR) $init

# SAMPLE HEADER
set header [slurp [file join $run header.spice]]
set netlist [slurp [file join $run cells.spice]]
if {![regexp {\.param vdd=(\S+)} $header -> vdd]} {
    fail "[file join $run header.spice] sets no vdd"
}
foreach {pattern replacement} [list {MC_MM_SWITCH=0} {MC_MM_SWITCH=1} {seed=\d+} "seed=$seed"] {
    if {![regsub $pattern $header $replacement header]} {
        fail "[file join $run header.spice] has no $pattern"
    }
}

# KIT DEVICES WITHOUT MISMATCH
# Written into OUT at run time from the kit's combined models.
proc kit_subckt {file name} {
    set text [slurp [file join $::env(PDK_ROOT) sky130A libs.tech combined $file]]
    if {![regexp -line -indices "^\\.subckt\\s+$name\\s" $text start]} {
        fail "$file has no subckt $name"
    }
    set body [string range $text [lindex $start 0] end]
    if {![regexp -line -indices {^\.ends.*$} $body stop]} {
        fail "$file: subckt $name has no .ends"
    }
    return [string range $body 0 [lindex $stop 1]]
}
set copies {}
foreach {file name} {
    continuous/models_fet.spice sky130_fd_pr__pfet_01v8
    continuous/models_fet.spice sky130_fd_pr__pfet_01v8_lvt
    continuous/models_fet.spice sky130_fd_pr__pfet_01v8_hvt
    continuous/models_fet.spice sky130_fd_pr__nfet_01v8
    continuous/models_fet.spice sky130_fd_pr__nfet_01v8_lvt
    continuous/models_bjt.spice sky130_fd_pr__pnp_05v5_W3p40L3p40
    continuous/models_resistors.spice sky130_fd_pr__res_high_po
    continuous/models_capacitors.spice sky130_fd_pr__cap_mim_m3_1
} {
    set text [kit_subckt $file $name]
    set text [regsub -all {mismatch_factor} $text 0]
    lappend copies [regsub -all -line "^(\\.(subckt|ends)\\s+)$name\\M" $text "\\1${name}__fixed"]
}
lappend copies ".subckt sky130_fd_pr__res_high_po_2p85__fixed r0 r1 sub mult=1 l=1" \
    "x0 r0 r1 sub sky130_fd_pr__res_high_po__fixed l=l w=2.85 mult=mult" \
    ".ends sky130_fd_pr__res_high_po_2p85__fixed"
spit [file join $out fixed.spice] "[join $copies "\n"]\n"

# Every kit device outside the group is swapped for its fixed copy.
proc netlist_for {netlist blocks kept} {
    global kinds
    set lines {}
    set block ""
    foreach line [split $netlist "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set block $name
        } elseif {[regexp -nocase {^[xX]} $line] && $block ne ""} {
            set inside 0
            foreach pattern $blocks {
                set inside [expr {$inside || [string match $pattern $block]}]
            }
            dict for {kind names} $kinds {
                if {$inside && $kind in $kept} {
                    continue
                }
                foreach name $names {
                    set line [regsub "\\m$name\\M" $line "${name}__fixed"]
                }
            }
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# RUNS
set results {}
foreach {group blocks kept} $groups {
    if {[llength $wanted] && $group ni $wanted} {
        continue
    }
    set folder [file join $out $group]
    file mkdir $folder
    spit [file join $folder header.spice] "$header\n.include [file join $out fixed.spice]\n"
    spit [file join $folder cells.spice] [netlist_for $netlist $blocks $kept]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(SIGNOFF_VDD) $vdd
    if {[catch {exec tclsh [file join $root benches tempco.tcl] 2>@1} log]} {
        spit [file join $folder command.log] $log
        lappend results [format "%-12s failed: %s" $group [lindex [split $log "\n"] end]]
        continue
    }
    spit [file join $folder command.log] $log
    set figures [figures_in $log]
    lappend results [format "%-12s code %2d  tempco %7.2f ppm/C  peak %6.1f C" $group \
        [dict get $figures code] [dict get $figures tempco_ppm] [dict get $figures peak_temp_c]]
    puts [lindex $results end]
}
spit [file join $out groups.txt] "[join $results "\n"]\n"
