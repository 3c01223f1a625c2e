Design review
=============

The plan was reviewed twice. The first review's findings were worked by hand calculation from
the kit's model cards and fixed in the plan before any design work. The cases of the second
review were each run in a short simulation of the first cut. The tables say which run now
covers each one. Severity is that of the failure if nothing had been done. Figures in the
second table come from the cal_offset and release benches of signoff/watrim.toml, run with
``signoff sim`` before each change and with ``signoff run`` after it, from the schematic netlists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ss, -40 C, 1.62 V: a regular PMOS cascode needs VCP at or below ground, so the mirrors leave saturation
     - high
     - Cascodes and the VCP diode are pfet_01v8_lvt, drawn wide; mirrors stay pfet_01v8. M1, M2 and every bank source have the same W=100 L=1 cascode.
     - line_compliance at every corner; the line bench prints vcp_v and vsd_min_v
   * - 2
     - A trim ratioed to the load weighs I/gm1, which follows n VT, so a held trim drifts 40% over temperature
     - high
     - First-stage tail from ptat_bias, DAC unit current a copy of the flat core current
     - tempco; project row tempco_mismatch (30 samples at tt)
   * - 3
     - The step follows I/gm1 across corners, and a fixed half-scale segment leaves a one-sided residual
     - medium
     - Steered binary DAC, -63 to +63 units in steps of two; span checked at ss, -40 C, step at ff, 85 C
     - offset_residual and its stretch row; project rows dac_span and dac_step
   * - 4
     - The kit's VEB1 at 5.2 uA makes R1 = 10.4 k, R2 = 141 k give 10.27 uA
     - medium
     - R1 of 2 and R2 of 26 units of 5.51 kohm (R2/R1 = 13 centres the curvature), giving 10.03 uA (untrimmed bench, tt, schematic)
     - function_tt, accuracy_untrimmed
   * - 5
     - Calibration leaves M1 against M2 and the tap ratios in the output, 1.44% to 1.51% sigma with the first sizes
     - high
     - M1 and M2 400 um2, bank devices 400 um2, resistors from 2 um units
     - sigma_src1 to sigma_snk2
   * - 6
     - ff, 85 C: each decision leaves the first-stage output at a rail, so the last bits are wrong
     - high
     - EQ shorts the first-stage output to the load's diode node on the set-bit clock
     - offset_residual over the mismatch run at every corner
   * - 7
     - EN tied to VDD with a 10 ms ramp calibrates below the amplifier's headroom
     - high
     - None in the circuit: EN is held low until VDD is in range (datasheet condition); the controller resets on EN low
     - whole bench (EN at the end of the ramp); startup bench shows that the core starts with EN tied
   * - 8
     - Below half the nominal current the amplifier input is under 1 mV, so an offset of the wrong sign drives the core back to zero
     - high
     - The start-up releases only once Q1 carries a fixed share of its PTAT current, 59% to 80% of nominal at the three corners (release bench, core, amplifier and DAC extracted)
     - startup rows; project row startup_mismatch (30 samples at tt and ss_cold, 10 us ramp)
   * - 9
     - ff, 85 C: 20 nA of start-up current on the held VG moves it 40 to 110 mV over the hold
     - high
     - HOLD opens the start-up's path; the start-up no longer touches VG at all (it kicks INA), and the power-down switch on VG is long and narrow
     - project row vg_droop (at most 1 mV)
   * - 10
     - CLK stops after the loop opens, so VG leaks away with HOLD high
     - medium
     - None in the circuit: CLK must run from EN to READY (datasheet condition)
     - datasheet operating conditions
   * - 11
     - The CPU budget left out the untrimmed and the 10 ms start-up runs
     - low
     - Budget updated; the CI run time is recorded in the README
     - README

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The DAC unit current is a copy of the core current, and VG is held at the untrimmed current during the search. A search at 85% of nominal current finds a code worth 15% too little once the loop closes, an error that grows with the square of the offset.
     - high
     - Confirmed at tt with a forced offset of +10.5 mV (3 sigma): 2.06 mV left with one search, 1.07 mV at -10.5 mV. The controller now closes the loop on the first code for 4 clocks and runs a second 3-bit search over the eight codes around it, at the corrected current (since widened, see 22): 0.81 mV and 0.34 mV at tt, 0.85 mV at worst over the corners. READY comes 63 to 73 us after EN.
     - project rows offset_forced_residual and offset_forced_ready (cal_offset bench, vos = +-10.5 mV, every corner); offset_residual over the mismatch run
   * - 2
     - A release at 88% of nominal leaves a part with -10 mV offset below the release (the start-up never lets go); a release at 50% at -40 C lets a -3.5 mV part chatter
     - high
     - The release now compares Q1's current with a PTAT reference and lands at 59% (ff, 85 C), 68% (tt) and 80% (ss, -40 C) of nominal, with 5:1 hysteresis. The plan's 50% to 90% holds; the 60% to 75% suggested here does not at ss, -40 C. The start-up kicks through the amplifier's input, so an offset of either sign only delays the release, and both signs of a 3 sigma offset reach READY at every corner.
     - project rows startup_release_window, offset_forced_ready and startup_mismatch

Review of the first cut
-----------------------

The first cut was reviewed with short runs at the corners and at eight crossings. Its cases,
and the one added by a second reader, were repaired as below. Each is covered by a project row
of signoff/watrim.toml, and the figures come from the benches named there, run with
``signoff sim`` on the schematic netlists while designing and with ``signoff run`` (core,
amplifier and DAC extracted) for the final figure. Row C1 was found by the controller's own
bench rather than by a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - EN low: the start-up's node XB floats (about 1.2 V at tt) and the inverter after it draws 1.3 uA
     - medium
     - MXBOFF pulls XB to VDD while EN is low. Every other gate node was checked with EN low at the three corners. 0.004 uA at tt, 0.204 uA at ff, 85 C, all of it inverter leakage (pd_current bench, sign-off run of commit 32fd316, core, amplifier and DAC extracted).
     - project row pd_current (at most 0.5 uA, every corner, from a transient)
   * - 13
     - The search lands to one side of the loop's null: +10.5 mV forced leaves 0.75 to 1.05 mV, the nominal part parks at -0.44 to -0.73 mV
     - high
     - Two causes. A successive-approximation search keeps the highest code below the null, so the residual is up to one step of one sign: one extra DAC unit on OUTB during the comparison puts each trial half a step low and the search rounds to the nearest code. The decision is now taken at the loop's own operating point, by a PMOS pair in cal_sw that compares OUT with the held VG. The comparator trip alone moved no code.
     - project row code_error_steps (cal_offset bench, code steps around the found one with the loop closed, signed residual printed); offset_residual_stretch
   * - 20
     - After eq the first stage must cross the gap between LOADA and the balance point of LOADB (14 mV at ss, -40 C) before the sample, which leaves a one-sided error at ss, -40 C
     - medium
     - Each trial now has one eq clock and four of free run. The clock comes out of the wait for CORE_OK (8 to 4) and the settle between searches (4 to 3), so settling at ss, -40 C, 200 us ramp, is 75.3 us. A shorter eq start (LOADB tied to OUT) and M6:M7 ratios of 15:7 and 17:7 were tried and dropped: the first moved tt to the wrong side, the second left the spread of the gap over the corners (2.7 to 14 mV).
     - code_error_steps; settling
   * - 14
     - The tempco bench found its code with a search of its own, not the chip's
     - high
     - The tempco bench is a command bench: the chip calibrates at 27 C through d_cosim, and a second ngspice run of the same netlist holds that code with the clock stopped and steps the temperature. Both runs print the output at 27 C; the difference is at most 0.05% over 30 samples against a 0.9% sigma, so both drew the same mismatch.
     - tempco, tempco_mismatch; project row tempco_same_sample
   * - 15, 19
     - tempco over mismatch reaches 115 ppm/C at tt, because the amplifier's remaining offset drifts per sample
     - high
     - The drift of offset minus trim was measured per sample (-0.33 to +0.42 mV from -40 to 85 C at tt). Degenerating the loads with 5, 9 and 14 resistor units cut it to as little as -0.07 to +0.16 mV, but with 9 and 5 units the chip no longer starts with EN raised after the ramp at some temperatures, because at start-up the pair's drain voltage falls to 0.07 V. The loads stay undegenerated; the row is met at tt. Details in doc/failures.
     - tempco_mismatch at tt in the sign-off run (101.4 ppm/C, extracted). make tempco-mismatch runs it at the three corners: 108.3 ppm/C at ff, 85 C, and at ss, -40 C one sample of 30 at 128.3 ppm/C, missed (run of commit 32fd316, core, amplifier and DAC extracted; README and doc/failures)
   * - 16
     - A residual of 0.001 mV reads as a missing unit prefix and fails the row
     - medium
     - Figures that can be near zero are listed in their bench's as_printed (cal, cal_offset, pd_current)
     - offset benches
   * - 17
     - A 100 mV supply step in 10 ns after READY moves every output, because VG is held against ground
     - medium
     - Measured first: 69% at tt, 94% at ss, -40 C, 53% at ff, 85 C (supply_step bench, sign-off run of commit 32fd316, core, amplifier and DAC extracted). Fixed by the folded amplifier, see 22 below.
     - project row supply_step_pct (binding, 10%)
   * - 18
     - The start-up releases at 89.4% of nominal at ff, -40 C, 1.62 V, against the plan's 90%
     - medium
     - Kept as a row at that crossing. ``make crossings`` then ran it at every crossing and found 90.9% at fs, -40 C, 1.62 V. All five reference units of the release comparator went from W=1.4 to 1.1, which keeps the 5:1 hysteresis and centres the release in the window: 57% (ss, 85 C, 1.62 V) to 86% (fs, -40 C, 1.62 V) over the corners and crossings; the row gives 84.1% at ff, -40 C, 1.62 V. Details in doc/failures.
     - project row startup_release_ff_cold; doc/crossings.md
   * - 21
     - The sign-off run's CPU time grows past the 30 minutes that CI aims at
     - medium
     - The tempco bench calibrates once and powers up 14 times a sample instead of 22, each over 40 us, and runs a point again over 100 us only where it has not settled; the three-corner tempco over mismatch and the crossings are make targets whose results are recorded; each bench's CPU time is in the README
     - README
   * - C1
     - An amplifier offset beyond about -12 mV or +19 mV leaves the calibration one to five codes above the nearest code: the first search runs with VG held at the untrimmed current, which the offset moves by 1.5% a millivolt, so its steps are wrong and it ends up to 12 codes above the null, out of reach of the second search's window (four below to three above)
     - medium
     - The first search decides bits 5 to 1 only and the second searches 4 bits over the sixteen codes from 12 below its result to 3 above. Both searches together keep nine trials, so the calibration takes the same 45 clocks. The controller bench (against the model, `make test` of commit 257c67a) ends on the model's nearest code for every one of the 64 codes, and the cal_offset bench (extracted, same run) gives code_error_steps 0 at every corner. Details in doc/failures.
     - ctrl bench (ctrl_bench_failures, ctrl_bench_codes); cal, cal_offset and whole on the transistors

Review of the work beyond the specification
-------------------------------------------

The signed-off design was run outside CI on held-out decks and at the eight crossings, and a
reviewer worked the plan for supply rejection, offset drift and the two modes by hand. Findings
22 to 27 below are that review's. Row C2 was found while the repairs were run. Figures come from
``make test`` of commit 7fb21a5 on a clean clone (core, amplifier and DAC extracted) unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - 20 mV of supply ripple after READY moves every output by 13.5% (tt), 16.9% (ss, -40 C) and 10.9% (ff, 85 C) at 1 MHz, because the NMOS second stage with its Miller capacitor holds OUT, and with it VG, to ground above the loop's bandwidth
     - high
     - The amplifier is folded and its output referred to VDD: a PMOS common source from VDD with an NMOS sink, the Miller capacitor on the PMOS mirror's output node, the PMOS input pair into degenerated NMOS folding sinks with lvt cascodes. A 5 pF MIM capacitor from VCP to VDD (commit 85e2a89) makes VCP follow the supply as VG does. Supply step 4.2 to 6.1% and ripple at most 0.68% at 1 MHz over the corners; VG follows 96.8 to 97.6% and VCP 98.0 to 98.7% of the 1 MHz ripple, and the model bench walks the temperature one operating point at a time, so its block deck converges with the capacitor in place (doc/failures/model-bench-vcp-capacitor.md). Details in doc/folded-amplifier.md.
     - project rows supply_step_pct (binding) and supply_ripple_pct; supply_sensitivity (stretch, datasheet curve)
   * - 23
     - ff, 85 C, 1.62 V, low resistors, 200 us ramp: settling 80.5 us against 80, because the core took 18 us from EN to CORE_OK while the first amplifier slewed VG down (whole bench, signoff sim of bbe55a9 at that crossing, core, amplifier and DAC extracted)
     - high
     - The folded amplifier starts the core faster there, so no time had to come from the controller's waits. settling_ff_lv 70.4 us; the locked settling row 71.7 us at ss_cold.
     - project row settling_ff_lv
   * - 24
     - RANGE rising during the second search moves the held VG by about 34 mV and mis-trims the part
     - high
     - Not built yet: belongs to the 2.5 uA range, which is listed as open in signoff/pending
     - the range rows, when the mode is built
   * - 25
     - ptat_bias's branches see unequal drain voltages, so at tt its current rises only 14% from -40 to 85 C and moves 6.3% from 1.62 to 1.98 V
     - high
     - In the cascoded cell (commit 71fec43, back in the chip with the buffered DAC at 975a064) the pair that sets the law is on the NMOS side (nfet W=40 L=2 and eight of it over R, bodies on VSS, so I = VT ln 8 / R), with NMOS cascodes and a 1:1 lvt PMOS mirror whose diode still sets VPT, 14 of the core's 2.85 um resistor units and a start of its own. Alone it moves 0.08 to 0.14% from 1.62 to 1.98 V and rises by 1.40 to 1.41 from -40 to 85 C at the three corners (its block bench, `signoff sim` of 975a064). Its steeper tail exposed the DAC's mirror (C2).
     - project rows ptat_line_pct and ptat_temp_ratio
   * - 26
     - RANGE with quarter units: sigma of one unit against a quarter of four is 0.43%, so a 1% ratio row misses somewhere in 120 draws
     - medium
     - Not built yet: the range's rows judge the ratio on the nominal part and mismatch by sigma, when the mode is built
     - the range rows, when the mode is built
   * - 27
     - CI takes 1916 s before any new row
     - medium
     - The calibration runs keep ngspice's trtol of 7, the start-up bench takes longer steps with a smaller chgtol and KLU, and vg_droop rides in the whole bench; the ripple rides in the supply-step runs. KLU was taken out of the chip benches again after it stopped seven crossing runs on a time step. make test took 1635 s on a clean clone with every new row. Details in doc/run_cost.md.
     - README (make test wall time, CPU seconds a bench)
   * - C2
     - With the truly PTAT tail the trim's weight fell by a sixth from -40 to 85 C, and tempco over mismatch at tt reached 157 ppm/C: the DAC's units (L=20) were mirrored from diodes at L=5, and in weak inversion that ratio moves with temperature; the old bias's shallow law had hidden it
     - high
     - A bank of the units' own geometry (45 of W=2 L=20, MR at W=1, commit 5b479aa) gave -0.009 mV a code on the drift bench (was -0.109), but its gate node charged so slowly after VG came up that 17 of 30 samples at ss, -40 C calibrated to the wrong code (up to 8.85 mV). An lvt follower now drives the gate line from the bank's drain node, with 4 pF on that node (commit 975a064): NG settles within 10.7 us of VG at ss, -40 C (the old DAC 10.0 us), every sample over 30 at each corner calibrates to 0.45 mV or less, and the tempco over mismatch at tt is 51.9 to 113.7 ppm/C (extracted, the sign-off run). Details in doc/failures.
     - project rows tempco_mismatch, offset_residual; trim_dac rows dac_gate_settle and dac_gate_swing; ``make drift``

Review of calibration at four clocks per bit
--------------------------------------------

The design with the folded amplifier (core, amplifier and DAC extracted) was run outside CI on
held-out decks at the three corners, and a reviewer worked the plan's section on four-clock
calibration, centring, supply dips and run cost by hand. Findings 28 to 33 are that review's.
Figures come from ``make test`` of commit 09441ac on a clean clone (core, amplifier and DAC
extracted) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - After READY, VDD dips to 1.2 V for 5 us with 1 us edges: the outputs come back within 1% about 2 us after VDD returns, but overshoot to 337% of their level at tt and 171% to 174% at ss, -40 C and ff, 85 C, because VG runs to ground while the core cannot deliver and lags VDD on its return
     - high
     - Not fixed. Four clamps on VG in the start-up block (a hvt device on VG against a copy of the PTAT current, the excess mirrored into VG, parked while HOLD is high) reached 40%, 43% and 27% at best, but the clamp held the outputs about 15% high after the start-up, the first search started with VG 14 mV low, and the forced-offset search ended two codes from its best. The clamp was taken out, and the overshoot row stands in signoff/pending (240%, 73.6% and 71.7% at tt, ss_cold and ff_hot). The recovery and the held code are met. A clamp armed by READY, with a reference that stores the VSG of normal operation, is the next candidate (doc/failures, "Outputs overshoot after a supply dip").
     - project rows supply_dip_overshoot_pct (open), supply_dip_recover_us and supply_dip_code_held, in the supply-step runs
   * - 29
     - Miller switch moved to the MB side: at ss, -40 C, 1.62 V it has about 1.4 Mohm on, which puts a pole near the loop's crossing
     - high
     - The switch stays on the OUT side, and the tail is not boosted in compare mode. A compare-mode bench (benches/decide.sp) gives the decision time directly: 0.2 mV from the trip point decides in 1.93, 2.27 and 1.34 us at tt, ss_cold and ff_hot. Smaller inputs take longer, so inputs below about 0.1 mV are taken as the side that eq leaves OUT on (doc/failures, "A small trial input left undecided with three clocks of free run").
     - project rows cmp_decide_us, phase_margin, phase_margin_schematic
   * - 30
     - READY made to follow CORE_OK after calibration: CORE_OK's release hysteresis holds it high down to 36% to 50% of nominal, so READY would not fall in a dip and would rise into an overshoot
     - high
     - READY keeps its meaning, calibration done, and is cleared only by EN low. The dip is measured by rows instead.
     - supply_dip_overshoot_pct, supply_dip_recover_us, supply_dip_code_held
   * - 31
     - The planned RANGE gate keyed on READY following CORE_OK would switch the bank's units during a dip
     - high
     - Follows from 30: READY is cleared only by EN low. The range itself is not built yet and stands in signoff/pending.
     - the range rows, when the mode is built
   * - 32
     - function_centre_pct of 0.5% against a trim whose zero-offset null lies at code 31.5: one code is 1.35% of output, so the nominal part sits at -0.57% or +0.78%
     - medium
     - The half-step unit sinks from OUTA in normal mode and is off in compare mode (a local inverter gates its switch, so trim_dac keeps its ports), so a part with no offset nulls on code 31 and every trial still sits half a step low. The bank's sources and sink reference are 1% wider than M2, which removes the core's own -1%. The nominal part is 0.021% from 10 uA at tt, and the DAC keeps its span (23.8 mV at ss_cold) and step (0.80 mV at ff_hot). trim_dac's layout follows and its configuration passes.
     - project rows function_centre_pct, dac_span, dac_step, code_error_steps; trim_dac configuration
   * - 33
     - make test of 1500 s against the planned modes and drawing, which add about 23% to every chip transient
     - medium
     - The tempco bench holds the code found at 27 C and solves each temperature as an operating point of the same netlist from its neighbour's nodes, in place of 14 power-ups; its figures agree with the power-up steps within 0.0005 ppm/C on the same points (doc/run_cost.md). Every calibration transient ends 9 us sooner with four-clock trials. make test took 2632 s on a clean clone on a machine that runs the same decks about 2.06 times as slowly as the one of the earlier record (about 1,280 s there by that ratio, an estimate), so the 1350 s aimed at is not shown met and stands in signoff/pending. The tempco bench took 92 s a run against 126 s on the faster machine.
     - make test time and CPU seconds a bench in the README
   * - C3
     - Tempco over mismatch: sample 21 is the worst of 30 at every corner, 117.5 ppm/C at ff, 85 C, where the next worst are 87 to 95 ppm/C (make tempco-mismatch of 7fb21a5)
     - medium
     - ``make tempco-groups`` reruns the sample with one device group's mismatch at a time: the amplifier alone gives 92.5 ppm/C against 63.6 for the nominal part, its input pair and PMOS mirror most, because their offset needs a trim of 6 to 7 codes whose weight follows the tail's resistor. A larger pair, sinks and mirror brought the same draw to 92.6 to 96.1 ppm/C at the three corners but slowed the compare-mode decision to 3.4 us at ss, -40 C, so they were taken out. On the circuit of 09441ac sample 21 is still the worst, at 102.0, 97.8 and 107.2 ppm/C at tt, ss_cold and ff_hot (``make tempco-mismatch``), and the margin stands in signoff/pending (doc/failures, "Tempco over mismatch: sample 21 at ff, 85 C").
     - project row tempco_mismatch (tt, in CI); ``make tempco-mismatch`` at three corners, recorded in the README
