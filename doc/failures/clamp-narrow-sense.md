# Narrow hvt sense turned the clamp on

An hvt sense device of W=0.6 L=0.7 in the VG clamp carried more current than its width predicted from W=1, so the trip fell below the normal current. The clamp sourced 11 uA into VG at tt and 14 uA at ff, 85 C at the nominal VSG (operating-point sweep of ptat_bias and the start-up block with VG forced), more than the second stage's pull-down. The loop lost, and before the dip the outputs sat at 9.33 uA instead of 9.84 uA at tt and 7.78 uA instead of 8.63 uA at ss, -40 C (supply_step bench, `signoff sim signoff/watrim.toml supply_step --corner tt,ss_cold,ff_hot -j 2`).

Fix: W=1, the width at which the sense device's share of the reference was characterised, with the reference resized to put the trip 12% above the sense current. The outputs before the dip are now within 0.0002 uA of the design without a clamp at all three corners (same bench). Every new sense size is now swept alone against the reference at the three corners before it goes into the chip.

The clamp was later taken out of the design for another reason (note "VG clamp holds the loop after the start-up").
