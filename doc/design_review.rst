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
     - The start-up releases only once Q1 carries a fixed share of its PTAT current, 64% to 84% of nominal at the three corners (release bench, schematic)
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
     - Confirmed at tt with a forced offset of +10.5 mV (3 sigma): 2.06 mV left with one search, 1.07 mV at -10.5 mV. The controller now closes the loop on the first code for 4 clocks and runs a second 3-bit search over the eight codes around it, at the corrected current: 0.81 mV and 0.34 mV at tt, 0.85 mV at worst over the corners. READY comes 63 to 73 us after EN.
     - project rows offset_forced_residual and offset_forced_ready (cal_offset bench, vos = +-10.5 mV, every corner); offset_residual over the mismatch run
   * - 2
     - A release at 88% of nominal leaves a part with -10 mV offset below the release (the start-up never lets go); a release at 50% at -40 C lets a -3.5 mV part chatter
     - high
     - The release now compares Q1's current with a PTAT reference and lands at 64% (ff, 85 C), 73% (tt) and 84% (ss, -40 C) of nominal, with 5:1 hysteresis. The plan's 50% to 90% holds; the 60% to 75% suggested here does not at ss, -40 C. The start-up kicks through the amplifier's input, so an offset of either sign only delays the release, and both signs of a 3 sigma offset reach READY at every corner.
     - project rows startup_release_window, offset_forced_ready and startup_mismatch
