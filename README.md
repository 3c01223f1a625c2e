# watrim

watrim is a self-calibrating 10 uA bias generator for the receive chain of a SKY130 radio transceiver. A current-mode bandgap with split resistor dividers makes one reference current, a two-stage error amplifier holds the core's taps equal, and a 6-bit trim DAC on the amplifier's first-stage load removes the amplifier's offset at every enable. The current is copied to four cascoded PMOS sources (LNA, mixer, filter, ADC) and two cascoded NMOS sinks. The supply is 1.62 to 1.98 V and the temperature -40 to 85 C.

At enable a SystemVerilog controller opens the loop, ties the amplifier's inputs together, takes the Miller capacitor out and runs a successive-approximation search at five clocks per bit (one with the first stage equalised, four to decide) against the transistors. A PMOS pair compares the amplifier's output with the held VG, and one extra DAC unit on OUTB during the comparison puts each trial half a step low, so the search ends on the code nearest the loop's null. The first search decides bits 5 to 1 with VG held at the untrimmed current, which the offset itself moves by about 1.5% a millivolt, so its result can lie up to 12 codes above the nearest code. The controller closes the loop on that code for three clocks, so that VG follows the corrected current, and then runs a 4-bit search over the sixteen codes from 12 below the first result to 3 above before it closes the loop for good and raises READY. Both searches take nine trials, 45 clocks.

## Block diagram

```
            VDD
             |
  EN ---> [startup] --core_ok--> +-------------+
   kick INA, VPT   <-- node A    | watrim_ctrl | <-- CLK (1 MHz)
                                 |  (SV, SAR)  |
  [bg_core] <--VG-- [cal_sw] <-- +-------------+ --> READY
   INA INB  A        ^   ^  hold, tie, cmpmode, eq | trim[5:0] = TRIM
    |   |            |   |                         v
    +---+--------> [err_amp] <---------------- [trim_dac] <-- VG (core current copy)
                     ^   | cmp (comparator mode)
       PTAT tail  [ptat_bias]
  VG, VCP, VCN --> [bias_bank] --> SRC1..4, SNK1..2
        ^
   [cas_bias]
```

| block | file | what it is |
|---|---|---|
| bg_core | xschem/bg_core.sch | M1, M2 (pfet W=50 L=8) with lvt cascodes, Q1 and eight Q2 units, R1 of 2 and R2 of 26 units of 5.51 kohm, tap ratio 17/26 |
| ptat_bias | xschem/ptat_bias.sch | weak-inversion beta multiplier on res_high_po, n VT ln 8 / R, gives VPT |
| err_amp | xschem/err_amp.sch | lvt PMOS pair, NMOS mirror load, second stage from VPT, 5.6 pF Miller capacitor with a series switch, EQ switch |
| trim_dac | xschem/trim_dac.sch | six binary NMOS sinks of 1 to 32 units, each steered to one side of the load, unit current copied from VG |
| startup | xschem/startup.sch | kicks INA and VPT until Q1 carries a fixed share of its PTAT current, then raises CORE_OK |
| cal_sw | xschem/cal_sw.sch | loop switch from the amplifier to VG, input tie switches, comparator read gate |
| cas_bias | xschem/cas_bias.sch | VCP and VCN for the low-voltage cascodes |
| bias_bank | xschem/bias_bank.sch | four cascoded PMOS sources and two cascoded NMOS sinks |
| watrim_analog | xschem/watrim_analog.sch | the analog top |
| watrim_logic | spice/watrim_logic.spice | d_cosim instance of the controller (Verilator) with bridges and kit buffers to the switches |
| watrim | spice/watrim.spice | the chip: analog top and logic |
| watrim_ctrl | rtl/watrim_ctrl.sv | the calibration controller |

## Results

Two runs give the figures below, both of commit 32fd316 on an 8-core machine:

- **extracted**: `make test`, that is `signoff run signoff/watrim.toml`. bg_core, err_amp and trim_dac are simulated from their capacitance-only extractions, every other block from its schematic netlist with estimated wire loads. signoff labels these rows "met on the schematic", because not every block is drawn. The phase_margin_schematic row simulates the loop from the schematic netlists in this run too.
- **schematic**: `signoff sim signoff/watrim.toml` with every bench and `--schematic`, every block from its schematic netlist with estimated wire loads.

Each figure is the worst over the corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, high resistors; ff_hot: ff, 1.98 V, 85 C, low resistors) and, where a row has samples, over 30 fixed-seed mismatch samples; the corner or sample that gave it follows the figure.

| row | limit | schematic | extracted |
|---|---|---|---|
| function_tt, worst output after calibration | 2% | 0.36%, tt | 0.64%, tt |
| function_corners | 25% | 16.7%, ff_hot | 15.5%, ff_hot |
| settling, EN to every output within 1% | 80 us | 75.3 us, ss_cold, 200 us ramp | 75.3 us, ss_cold, 200 us ramp |
| offset_residual | 1.5 mV | 0.67 mV, ss_cold sample 28 | 0.76 mV, ss_cold sample 29 |
| offset_residual_stretch | 0.75 mV | 0.67 mV, met | 0.76 mV, missed, ss_cold sample 29 |
| offset_before (reported) | none | -7.6 to 5.5 mV over 90 samples | -6.4 to 5.3 mV over 90 samples |
| accuracy_untrimmed (stretch) | 10% | 26.0%, missed, ff_hot sample 20 | 24.5%, missed, ff_hot sample 18 |
| tempco, box method, code found at 27 C held | 120 ppm/C | 60.2 ppm/C, ff_hot | 71.4 ppm/C, ff_hot |
| sigma_src1 to sigma_src4 | 1.5% | 0.76%, src3, ff_hot | 0.93%, src3, tt |
| sigma_snk1, sigma_snk2 | 1.5% | 0.87%, snk2, ss_cold | 0.92%, snk2, tt |
| line_compliance | 1% | 0.21%, ss_cold | 0.22%, ff_hot |
| supply_current | 100 uA | 47.9 uA, tt | 47.7 uA, tt |
| phase_margin, start-up attached | 50 deg | 84.9 deg, ss_cold | 84.4 deg, ss_cold |
| phase_margin_schematic (project row) | 50 deg | 84.9 deg, ss_cold | 84.9 deg, ss_cold (schematic netlists) |
| startup_time | 20 us | 1.9 us, ss_cold, 10 us ramp | 2.0 us, ss_cold, 10 us ramp |
| startup_release | 20 nA | 0.007 nA, ff_hot | 0.007 nA, ff_hot |
| tempco_mismatch (project row) | 120 ppm/C | 91.0 ppm/C, tt sample 7 | 101.4 ppm/C, tt sample 10 |
| tempco_same_sample (project row) | 0.1% | 0.00005%, tt sample 4 | 0.00005%, tt sample 22 |
| startup_mismatch (project row) | 20 us | 2.2 us, ss_cold sample 17 | 2.5 us, ss_cold sample 30 |
| vg_droop over the hold (project row) | 1 mV | 0.24 mV, ss_cold | 0.23 mV, ss_cold |
| dac_span (project row) | at least 20 mV | 23.7 mV, ff_hot | 24.0 mV, ff_hot |
| dac_step (project row) | 1.0 mV | 0.88 mV, ss_cold | 0.89 mV, ss_cold |
| startup_release_window (project row) | 50% to 90% | 58.6% ff_hot to 79.5% ss_cold | 58.8% ff_hot to 79.5% ss_cold |
| startup_release_ff_cold (project row) | 50% to 90% | 84.7%, ff, -40 C, 1.62 V | 84.1%, ff, -40 C, 1.62 V |
| offset_forced_residual, +-10.5 mV forced (project row) | 1.5 mV | 0.36 mV, tt, -10.5 mV | 0.35 mV, tt, -10.5 mV |
| offset_forced_ready (project row) | READY, both signs | met at every corner | met at every corner |
| code_error_steps (project row) | 1 step | 1, tt, -10.5 mV | 0 at every corner |
| pd_current, EN low (project row) | 0.5 uA | 0.20 uA, ff_hot | 0.20 uA, ff_hot |
| supply_step_pct, 100 mV in 10 ns (stretch project row) | 10% | 91.0%, missed, ss_cold | 93.6%, missed, ss_cold |

In the extracted run the stability bench reaches its operating point at ss_cold and ff_hot only through ngspice's transient fallback, which signoff notes; the bench prints a margin only where the loop gain at 100 Hz is at least 40 dB, and the margins agree with the schematic loop's within 0.6 deg.

The extracted run ends `SIGNOFF OPEN`: 29 of 36 spec items pass, the fault is caught, and the seven open items are the rows of the parts not built yet. The three block configurations end `SIGNOFF PASS`.

**Tempco over mismatch at three corners.** `make tempco-mismatch` ran the tempco bench over the 30 mismatch samples at tt, ss_cold and ff_hot, extracted as in the sign-off run, at commit 32fd316 (1892 s on 8 cores). Against 120 ppm/C:

| corner | least | greatest | over 120 ppm/C | same sample, largest difference at 27 C | points run again over 100 us |
|---|---|---|---|---|---|
| tt | 54.6 ppm/C | 101.4 ppm/C, sample 10 | none | 0.00005% | none |
| ss_cold | 57.1 ppm/C | 128.3 ppm/C, sample 10, missed | sample 10 (the next is 115.4, sample 22) | 0.0001% | 206 of 420, in 15 samples |
| ff_hot | 57.3 ppm/C | 108.3 ppm/C, sample 25 | none | 0.00004% | none |

The miss at ss_cold is recorded here and in doc/failures with its cause (the amplifier's offset less the held trim drifts per sample) and the attempts at it. The sign-off run keeps the tempco_mismatch row at tt, where it is met, so nothing in that run fails on it and signoff/pending, which lists the sign-off run's open items and the parts not built, does not carry it.

**Controller.** The controller's bench (`tclsh benches/ctrl.tcl`, about 20 s) runs it through d_cosim against the Verilog-A model, one ngspice process a case: an offset for each of the 64 codes, EN dropped and raised again in each search, the clock stopped in the first search for 30 us, and the clock stopped high in the second search until the end of the run. Each trial must decide as the model answers, the outputs must change only on a clock edge, and the run must end on the code nearest the model's null at the current held in the second search, with READY and the code held. Every trial decides as the model answers. The stopped clock holds every output, with no READY, and the search goes on from where it stopped when the clock returns. The bench holds the current on an ideal switch and capacitor, so VG's droop over a long stop is not modelled. The bench prints 16 failures and 48 codes checked, against 0 and 64: in the cases at -12.8 mV and below and at +20.0 mV and above, the second search's window cannot reach the nearest code (doc/failures/second-window-reach.md). The reset test in Icarus (`tclsh benches/ctrl_reset.tcl`) finds no unknown output after reset or after EN rises.


## Ports and operating conditions

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |
| EN | logic in | high runs and calibrates, low powers down and resets the controller |
| CLK | logic in | 1 MHz calibration clock |
| SRC1 to SRC4 | analog out | 10 uA sourced, compliance 0.3 V to VDD - 0.5 V |
| SNK1, SNK2 | analog out | 10 uA sunk, compliance 0.5 V to VDD - 0.3 V |
| READY | logic out | calibration finished, code held |
| TRIM[5:0] | logic out | held code, for test |

- EN must stay low until VDD is within range. A calibration during a slow ramp with EN tied to VDD runs below the amplifier's headroom and is not supported, although the core itself starts.
- CLK must run from EN to READY. With no clock the controller stays at code 32 with the loop closed.

## Build and test

The project needs the chip machine image's tools: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts (ORFS) in $FLOW_HOME, Magic, Netgen, KLayout, tclsh with tcllib, and **signoff**, the sign-off command. `signoff` judges every row of the specification over corners and mismatch and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and `SIGNOFF FAIL` fails the build.

| command | does |
|---|---|
| `make` | netlists every schematic into build/ and builds the controller's Verilator library for d_cosim |
| `make sim` | runs the whole circuit at tt and prints the six outputs, the code and READY |
| `make tcltest` | runs the tcltest suites of the measurement scripts |
| `make layout` | draws bg_core, err_amp and trim_dac in Magic and writes their .mag and GDS into build/layout/ (part of `make`) |
| `make crossings` | runs each block's shortest bench at the eight crossings of doc/crossings.md (outside CI) |
| `make tempco-mismatch` | runs the tempco bench over 30 mismatch samples at tt, ss_cold and ff_hot (outside CI) |
| `make flow` | places and routes the controller with ORFS in build/flow/ and prints the flow bench's three figures |
| `make test` | the test command: builds, runs the tcltest suites, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

CI runs `.ci/run`, which installs what the build uses and calls `make test`. On a clean clone of commit c1a2d7e with an empty HOME, on an 8-core machine with nothing else running, `make test` took 1952 s (33 minutes), nearly all of it in `signoff run` of signoff/watrim.toml, and ended as in the Results above; in a working checkout of commit 32fd316 it took 2227 s. That run keeps the eight cores busy: its benches took 17,220 CPU-seconds (4.8 CPU-hours) in the `make test` of commit 32fd316, each bench's share being the sum of its ngspice or command runs' wall times:

| bench | runs | CPU time |
|---|---|---|
| cal | 183 | 8503 s |
| tempco | 33 | 4661 s |
| startup | 69 | 1738 s |
| whole | 6 | 755 s |
| untrimmed | 90 | 740 s |
| cal_offset | 6 | 318 s |
| supply_step | 3 | 234 s |
| dac | 3 | 120 s |
| idle | 1 | 53 s |
| line | 3 | 50 s |
| stab | 3 | 18 s |
| stab_schematic | 3 | 12 s |
| pd_current | 3 | 11 s |
| release | 4 | 7 s |

The extracted core, amplifier and DAC make the runs slower: the schematic run of the same commit took 7158 s for cal and 13,421 s for all benches. The tempco bench powers the chip up 14 times a sample, 40 us each; at ss, 1.62 V a slow sample runs some points again over 100 us (`make tempco-mismatch` below).

## Layout

The core, the amplifier and the trim DAC are drawn in Magic by one Tcl script each under layout/, placing the kit's own device generators and fixed PNP cells. `make layout` writes their .mag and GDS into build/layout/. Each has its own analog configuration (signoff/bg_core.toml, signoff/err_amp.toml, signoff/trim_dac.toml) with DRC in KLayout and Magic, netgen LVS, a capacitance-only extraction and one row on the block alone, and signoff/watrim.toml simulates the chip with the three extractions in place of their schematics. The stab_schematic bench keeps the loop on the schematic netlists of every block.

| block | placement | area | wiring | own row (extracted, worst corner) |
|---|---|---|---|---|
| bg_core | 5 x 5 PNP array, Q1 central, Q2 around it, dummy ring; R1 and the four R2 strings in one interdigitated row of 56 units with dummy ends; M1 and M2 as one ABBA device, cascodes beside | 20501 um2 | 515 fF | branch current 8.77 uA (8 to 13 uA), ss_cold |
| err_amp | input pair ABBA in its own n-well on CS; loads ABBAAB beside M6 in one row; 53 x 53 um MIM beside | 8734 um2 | 687 fF | input offset -0.30 mV (within +-1 mV), ss_cold |
| trim_dac | one column of 63 unit sinks, the diodes and the half-step unit, every group mirrored about the centre, dummies at both ends; switches beside | 9982 um2 | 505 fF | step error 0.24% (2%), ff_hot |

Areas, wiring capacitance and the block rows come from `signoff run` of each analog configuration. The pictures in doc/layout/ are drawn from the GDS by doc/layout/layout_png.py (KLayout's Python module).

A layout fault is planted by tests/faults/q2_emitter_open.patch, which leaves one Q2 emitter off the E2 ring; the bg_core configuration's LVS catches it.

## Controller flow

The controller is placed and routed on sky130hd by the stock ORFS flow. benches/flow.tcl writes the design configuration and the SDC into its run folder (build/flow/ for `make flow`, the bench's own folder under signoff), runs ORFS to 6_final.odb on two threads, and then times the routed design in OpenROAD on the flow's extraction, with one corner loaded at a time. The flow bench of signoff/watrim.toml runs it once, at tt, because the corners are the flow's own.

The SDC puts the 1 MHz clock on clk and gives the analog side half the period at every input and output. Each input is driven by an inv_2, each output carries 10 fF, and the cell and wire delays are derated by 0.95 early and 1.05 late. The flow repairs both corners in one session with a hold margin of 0.1 ns.

| corner | Liberty | reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | nearest ss view below 1.62 V, slower than ss_100C_1v60 on this design |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | at 1.95 V the cells are fastest cold, and 100 C lies outside the operating range |

| figure | what it counts | result |
|---|---|---|
| violations | detailed-routing DRC, nets that break the antenna rule, max slew, capacitance and fanout at both corners | 0 |
| slack_slow_ns | worst setup or hold slack at the slow corner | 0.256 ns |
| slack_fast_ns | worst setup or hold slack at the fast corner | 0.132 ns |

The routed block has 36 flip-flops and 301 cells besides fill and taps, at 38% utilisation of a 7200 um2 die. The port budgets leave about 494 ns of setup slack, so both slack figures are hold checks, the worst being the removal check from the reset synchroniser's output to the search registers. `make flow` took 111 s and 158 CPU-seconds on two threads of an 8-core machine.
