# The search kept the code below the loop's null

With the comparator deciding at the loop's own null, a successive-approximation search still keeps every bit whose trial lands below the null, so it ends on the highest code below it. The residual is then one-sided, between zero and a whole step (0.7 to 0.95 mV) of the same sign. At tt with a forced +10.5 mV offset the closed loop is nulled at code 44.9, and the search returned 44 with -0.80 mV left, while code 45 leaves +0.08 mV. The first cut's residuals (-0.44 to -0.73 mV on the nominal part, 0.75 to 1.05 mV with +10.5 mV forced, under 0.41 mV with -10.5 mV) are this effect, as the code steps of the cal_offset bench show.

Fix: the trim DAC has one more unit sink (MUH) with its own switch (MSH), which adds one unit on OUTB while CMPMODE is high. Every trial then sits half a step below its code, so the search ends on the code nearest the null. The unit is off in closed loop, so it costs no trim range.

The unit was later moved to OUTA, on in normal mode and off in compare mode, which keeps the half-step shift of the trials and puts the zero-offset null on a code (note "Calibrated output off centre at tt").

| case (cal_offset bench, schematic) | before | after |
|---|---|---|
| tt, +10.5 mV | code 44, -0.80 mV | code 45, +0.13 mV |
| tt, -10.5 mV | code 18, -0.34 mV | code 19, +0.36 mV (code 18 leaves -0.34 mV) |

The comparator itself was changed too, because the plan asks for the decision at the loop's operating point: a PMOS pair in cal_sw compares OUT with the held VG, where the first cut compared OUT with an inverter's threshold. In these runs that change alone moved no code.
