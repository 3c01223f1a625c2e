# Fits model/watrim.va to block simulations at the corner, compiles it, and compares its
# output current over temperature with the chip's at a held code.
set script_name model
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
foreach tool {ngspice openvaf} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
source [file join [file dirname [info script]] chip_runs.tcl]

set tnom 27.0
set kelvin 273.15
set boltzmann_per_charge 8.617333262e-5
set code 32
set points {-40 -15 10 35 60 85}

proc fit {rows what} {
    if {[catch {least_squares $rows} result]} {
        fail "fit of $what: $result"
    }
    return $result
}

# BLOCKS
# The core drives the cascode bias and the bank on a bench amplifier of gain 1e4, which holds
# the taps within 0.1 mV; the fit reads the node voltages that result. Each temperature sweep
# starts at 25 C, where the operating point is found, and walks out to one end.
set r2_units 26
set circuit [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    "vsup vdd 0 {vdd}" \
    "vcore vddc vdd 0" \
    "ven en vdd 0" \
    "xcore vddc 0 en vg vcp ina inb a bg_core" \
    "xcas vdd 0 vg vcp vcn cas_bias" \
    "xbank vdd 0 vg vcp vcn src1 src2 src3 src4 snk1 snk2 bias_bank" \
    "evg vg 0 inb ina 1e4" \
    ".options reltol=1e-6"]
foreach output {src1 src2 src3 src4} {
    lappend circuit "v$output $output 0 {vdd/2-0.1}"
}
foreach output {snk1 snk2} {
    lappend circuit "v$output $output 0 {vdd/2+0.1}"
}
# R1 and R2 as the core draws them, from 2.85 um units of L = 47.1 with the body at VSS, each
# across its own voltage in the core.
lappend circuit \
    "vr1 r1top 0 0.72" \
    "vr1b r1bottom 0 0.667" \
    "xr1a r1top r1mid 0 sky130_fd_pr__res_high_po_2p85 L=47.1 mult=1 m=1" \
    "xr1b r1mid r1bottom 0 sky130_fd_pr__res_high_po_2p85 L=47.1 mult=1 m=1" \
    "vr2 r2n0 0 0.72"
for {set unit 0} {$unit < $r2_units} {incr unit} {
    set bottom [expr {$unit == $r2_units - 1 ? "0" : "r2n[expr {$unit + 1}]"}]
    lappend circuit "xr2u$unit r2n$unit $bottom 0 sky130_fd_pr__res_high_po_2p85 L=47.1 mult=1 m=1"
}

proc block_deck {name nodesets analyses} {
    global circuit
    return [join [list "* watrim model fit: $name" {*}$circuit {*}$nodesets \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$analyses \
        "quit" ".endc" ".end" ""] "\n"]
}

set vectors {icore va vb ve2 vina isrc isnk r1 r2}
set derived [list \
    "let icore = -i(vcore)/2" "let va = v(a)" "let vb = v(xcore.b)" "let ve2 = v(xcore.e2)" \
    "let vina = v(ina)" "let isrc = i(vsrc1)" "let isnk = -i(vsnk1)" \
    "let r1 = (0.72 - 0.667)/(-i(vr1))" "let r2 = 0.72/(-i(vr2))"]

# TEMPERATURE WALKS
# One operating point a process, each from every node of the last. In the compatibility mode
# that signoff sets (hsa), ngspice solves each point of a dc sweep from scratch, and at ss_cold
# such points fell through gmin and source stepping to a transient operating point that failed
# or never ended. From a neighbouring point Newton stops early: at reltol 1e-4 the core current
# still came out 95 ppm low at 70 C. At 1e-6 every point is within 3 ppm of a solve from scratch.
set nodesets(start) [list ".nodeset v(vg)={vdd-1.26}"]
foreach {name first last step} {hot 25 85 5 cold 25 -40 -5} {
    set rows {}
    set previous $nodesets(start)
    for {set celsius $first} {$celsius * $step <= $last * $step} {incr celsius $step} {
        set point ${name}_$celsius
        run_deck blocks_$point [block_deck "blocks at $celsius C" $previous [list \
            "dc temp $celsius $celsius 1" "wrdata [file join $dir nodes_$point.dat] all" \
            {*}$derived "wrdata [file join $dir blocks_$point.dat] $vectors"]]
        lassign [read_table [file join $dir blocks_$point.dat]] names table
        lappend rows {*}$table
        set previous [nodesets_in [file join $dir nodes_$point.dat]]
        set nodesets($celsius) $previous
        if {$celsius == $first && $name eq "hot"} {
            set nodesets(start) $previous
        }
    }
    set $name [list $names $rows]
}
foreach name [concat temp-sweep $vectors] {
    set values($name) [concat [lreverse [lrange [column $cold $name] 1 end]] [column $hot $name]]
}

# LINE TERMS AT THE CORNER
# Every point of these sweeps is solved from scratch as well, so each starts from the node sets
# of the walk's point nearest the corner's temperature.
set nearest [lindex $values(temp-sweep) 0]
foreach celsius $values(temp-sweep) {
    if {abs($celsius - $env(SIGNOFF_TEMP)) < abs($nearest - $env(SIGNOFF_TEMP))} {
        set nearest $celsius
    }
}
set nearest [expr {int($nearest)}]
run_deck line_supply [block_deck "supply at the corner" $nodesets($nearest) [list \
    "dc vsup [expr {$vdd - 0.09}] [expr {$vdd + 0.09}] 0.03" "let isrc = i(vsrc1)" \
    "wrdata [file join $dir line_supply.dat] isrc"]]
run_deck line_output [block_deck "output at the corner" $nodesets($nearest) [list \
    "dc vsrc1 0.3 [expr {$vdd - 0.5}] 0.1" "let isrc = i(vsrc1)" \
    "wrdata [file join $dir line_output.dat] isrc"]]

# JUNCTIONS
# VEB1 = gap (1 - T/T0) + veb0 T/T0 - curvature VT ln(T/T0); dVBE = emission VT ln 8
set temp0 [expr {$tnom + $kelvin}]
set veb_rows {}
set dvbe_rows {}
foreach celsius $values(temp-sweep) va $values(va) ve2 $values(ve2) {
    set kelvins [expr {$celsius + $kelvin}]
    set vt [expr {$boltzmann_per_charge * $kelvins}]
    lappend veb_rows [list $va [expr {1.0 - $kelvins / $temp0}] [expr {$kelvins / $temp0}] \
        [expr {-$vt * log($kelvins / $temp0)}]]
    lappend dvbe_rows [list [expr {$va - $ve2}] [expr {$vt * log(8.0)}]]
}
lassign [fit $veb_rows "VEB"] veb_gap veb0 veb_curvature
lassign [fit $dvbe_rows "dVBE"] emission

# RESISTORS
# R = R0 (1 + tc1 (T - T0) + tc2 (T - T0)^2) for each string; the model takes R2's coefficients,
# the larger string, and the fit reports R1's beside them.
foreach string {r1 r2} {
    set rows {}
    foreach celsius $values(temp-sweep) value $values($string) {
        set delta [expr {$celsius - $tnom}]
        lappend rows [list $value 1.0 $delta [expr {$delta * $delta}]]
    }
    lassign [fit $rows $string] nominal slope curve
    set resistance($string) $nominal
    set tc1($string) [expr {$slope / $nominal}]
    set tc2($string) [expr {$curve / $nominal}]
}

# TAP AND COPIES
set tap_sum 0.0
set copy_sum 0.0
set sink_sum 0.0
set count [llength $values(temp-sweep)]
foreach va $values(va) vina $values(vina) icore $values(icore) isrc $values(isrc) isnk $values(isnk) {
    set tap_sum [expr {$tap_sum + $vina / $va}]
    set copy_sum [expr {$copy_sum + $isrc / $icore}]
    set sink_sum [expr {$sink_sum + $isnk / $icore}]
}
set tap [expr {$tap_sum / $count}]
set copy_ratio [expr {$copy_sum / $count}]
set sink_ratio [expr {$sink_sum / $count}]

# LINE TERMS
# Fractional slopes of the output at the bench loads' supply and headroom
set supply [read_table [file join $dir line_supply.dat]]
set rows [lmap volts [column $supply v-sweep] current [column $supply isrc] {list $current 1.0 [expr {$volts - $vdd}]}]
lassign [fit $rows "supply"] level slope
set line_supply [expr {$slope / $level}]
set output [read_table [file join $dir line_output.dat]]
set headroom_nom [expr {$vdd / 2 + 0.1}]
set rows [lmap volts [column $output v-sweep] current [column $output isrc] {
    list $current 1.0 [expr {$vdd - $volts - $headroom_nom}]}]
lassign [fit $rows "output"] level slope
set line_output [expr {$slope / $level}]

# TRIM
# The DAC's transfer bench as it stands, with the scan written out: a straight line through the
# offsets at every code gives the step, and code 31, where the DAC balances with its half-step
# unit on, the amplifier's own offset.
set dac [slurp benches/dac_transfer.sp]
set anchor "print offset\n"
if {[string first $anchor $dac] < 0} {
    fail "benches/dac_transfer.sp no longer prints its offset scan as expected"
}
set title [lindex [split $dac "\n"] 0]
# The copy runs from the run folder, so an include named relative to benches/ gets its full path.
set dac [regsub -all -line {^(\.include\s+)([^/\s]\S*)\s*$} $dac "\\1[file join $root benches]/\\2"]
set dac [string map [list $anchor "set wr_singlescale\nset wr_vecnames\nwrdata [file join $dir dac.dat] offset\n"] \
    [string range $dac [string length $title] end]]
run_deck dac [join [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" $dac] "\n"]
set scan [read_table [file join $dir dac.dat]]
set offsets [column $scan offset]
if {[llength $offsets] != 64} {
    fail "the DAC scan has [llength $offsets] codes"
}
set rows {}
set index 0
foreach offset $offsets {
    lappend rows [list $offset 1.0 [expr {$index - 31}]]
    incr index
}
lassign [fit $rows "trim"] line_mid trim_step_mv
set vos_mv [lindex $offsets 31]

# CHIP
# Code 32 held, clock stopped, one power-up at each temperature as the tempco bench does.
set chip [list [chip_deck "watrim model comparison: chip at a held code" $root] \
    ".param force=1 code=$code clkon=0" ".control" "set num_threads=1" \
    "save i(vsrc1) i(vsnk1) xana.ina xana.inb" "setplot new" "set table = \$curplot" \
    "let temperature = vector([llength $points])" "let isrc = vector([llength $points])" \
    "let isnk = vector([llength $points])" "let offset = vector([llength $points])" \
    "let drift = vector([llength $points])" "let k = 0" "foreach point $points" \
    "  option temp=\$point" "  tran 100n 40u uic" \
    "  meas tran early find i(vsrc1) at=35u" "  meas tran late find i(vsrc1) at=39.9u" \
    "  meas tran ina_avg avg xana.ina from=35u to=39.9u" "  meas tran inb_avg avg xana.inb from=35u to=39.9u" \
    "  meas tran snk_late find i(vsnk1) at=39.9u" \
    "  set run = \$curplot" "  setplot \$table" \
    "  let temperature\[k\] = \$point" "  let isrc\[k\] = {\$run}.late" "  let isnk\[k\] = -{\$run}.snk_late" \
    "  let offset\[k\] = 1000*({\$run}.inb_avg - {\$run}.ina_avg)" \
    "  let drift\[k\] = abs({\$run}.late - {\$run}.early) / abs({\$run}.late)" \
    "  let k = k + 1" "end" "let chip_drift_max = vecmax(drift)" "print chip_drift_max" \
    "setscale temperature" "set wr_singlescale" "set wr_vecnames" \
    "wrdata [file join $dir chip.dat] isrc isnk offset" "quit" ".endc" ".end" ""]
set settled [run_deck chip [join $chip "\n"]]
if {![dict exists $settled chip_drift_max]} {
    fail "the chip run printed no chip_drift_max"
}
if {[dict get $settled chip_drift_max] > 1e-4} {
    fail "the chip's output still moved by [dict get $settled chip_drift_max] of itself over the last 5 us"
}
set chip [read_table [file join $dir chip.dat]]

# MODEL
set osdi [compile_model $root]
set parameters [list \
    tnom_c=$tnom emission=$emission veb0=$veb0 veb_gap=$veb_gap veb_curvature=$veb_curvature \
    r1_nom=$resistance(r1) r2_nom=$resistance(r2) r_tc1=$tc1(r2) r_tc2=$tc2(r2) tap=$tap \
    trim_step=[expr {1e-3 * $trim_step_mv}] copy_ratio=$copy_ratio sink_ratio=$sink_ratio \
    vdd_nom=$vdd line_supply=$line_supply line_output=$line_output headroom_nom=$headroom_nom]
spit [file join $dir model_parameters.txt] "[join $parameters "\n"]\nvos_sys=[expr {1e-3 * $vos_mv}]\n"
set bits {}
foreach bit {0 1 2 3 4 5} {
    lappend bits "vd$bit d$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]"
}
set model [list "* watrim model comparison: the Verilog-A model" \
    "vsup vdd 0 {vdd}" "ven en 0 {vdd}" {*}$bits "vcmp cmpmode 0 0" "vvos vos 0 [expr {1e-3 * $vos_mv}]" \
    "vsrc1 src 0 {vdd/2-0.1}" "vsnk1 snk 0 {vdd/2+0.1}" \
    "ncore vdd 0 en d0 d1 d2 d3 d4 d5 cmpmode vos icore src snk cmp icore vnet watrim" \
    ".model watrim watrim_model [join $parameters]" \
    ".param vdd=$vdd" ".control" "pre_osdi $osdi" "set num_threads=1" \
    "setplot new" "set table = \$curplot" "let temperature = vector([llength $points])" \
    "let isrc = vector([llength $points])" "let isnk = vector([llength $points])" "let k = 0" \
    "foreach point $points" "  option temp=\$point" "  op" "  set run = \$curplot" "  setplot \$table" \
    "  let temperature\[k\] = \$point" \
    "  let isrc\[k\] = {\$run}.i(vsrc1)" "  let isnk\[k\] = -{\$run}.i(vsnk1)" "  let k = k + 1" "end" \
    "setscale temperature" "set wr_singlescale" "set wr_vecnames" "wrdata [file join $dir model.dat] isrc isnk" \
    "option temp=$tnom" \
    {*}[lrepeat 2 "op" "set run = \$curplot" "setplot \$table" \
        "let vos_try = {\$run}.v(vos) - 1e-3*{\$run}.v(vnet)" "alter vvos dc = \$&vos_try"] \
    "op" "let iout_null_ua = 1e6*i(vsrc1)" "let vnet_null_mv = v(vnet)" "print iout_null_ua vnet_null_mv" \
    "quit" ".endc" ".end" ""]
set modelled [run_deck model [join $model "\n"]]
foreach key {iout_null_ua vnet_null_mv} {
    if {![dict exists $modelled $key]} {
        fail "the model run printed no $key"
    }
}
set model [read_table [file join $dir model.dat]]

# AGREEMENT
if {[catch {
    set error_src [worst_error_pct [column $model isrc] [column $chip isrc]]
    set error_snk [worst_error_pct [column $model isnk] [column $chip isnk]]
} message]} {
    fail "comparison: $message"
}

# REPORT
puts [format "iout_error_pct = %.4g" [expr {max($error_src, $error_snk)}]]
puts [format "iout_src_error_pct = %.4g" $error_src]
puts [format "iout_snk_error_pct = %.4g" $error_snk]
puts [format "iout_null_ua = %.6g" [dict get $modelled iout_null_ua]]
puts [format "emission = %.5g" $emission]
puts [format "veb0_mv = %.5g" [expr {1e3 * $veb0}]]
puts [format "veb_gap_v = %.5g" $veb_gap]
puts [format "veb_curvature = %.4g" $veb_curvature]
puts [format "r1_kohm = %.5g" [expr {1e-3 * $resistance(r1)}]]
puts [format "r2_kohm = %.5g" [expr {1e-3 * $resistance(r2)}]]
puts [format "r_tc1_ppm = %.5g" [expr {1e6 * $tc1(r2)}]]
puts [format "r1_tc1_ppm = %.5g" [expr {1e6 * $tc1(r1)}]]
puts [format "tap = %.5g" $tap]
puts [format "copy_ratio = %.5g" $copy_ratio]
puts [format "sink_ratio = %.5g" $sink_ratio]
puts [format "line_supply_pct_per_v = %.4g" [expr {100 * $line_supply}]]
puts [format "line_output_pct_per_v = %.4g" [expr {100 * $line_output}]]
puts [format "trim_step_mv = %.4g" $trim_step_mv]
puts [format "vos_mv = %.4g" $vos_mv]
set index 0
foreach celsius [column $chip temperature] chip_src [column $chip isrc] model_src [column $model isrc] offset [column $chip offset] {
    puts [format "# %4.0f C  chip %.5f uA  model %.5f uA  chip INB-INA %.3f mV" $celsius \
        [expr {1e6 * $chip_src}] [expr {1e6 * $model_src}] $offset]
}
