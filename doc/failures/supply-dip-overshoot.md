# Outputs overshoot after a supply dip

After READY, a dip of VDD to 1.2 V for 5 us with 1 us edges took every output to 337% of its level at tt, 171% at ss, -40 C and 174% at ff, 85 C (supply_dip_overshoot_pct of 237%, 71% and 74%). During the dip the core cannot deliver its current, the loop saturates and the second stage's pull-down (5.6 uA at tt) holds VG at ground (-14 mV at tt). When VDD comes back VG lags it, and at tt the bank's VSG reaches 1.449 V against 1.257 V in normal operation until the amplifier has slewed back. Run: `signoff sim signoff/watrim.toml supply_step --corner tt,ss_cold,ff_hot -j 2` at d3eda1b (core, amplifier and DAC extracted, other blocks schematic).

Tried: a clamp in the start-up block that sources current into VG once the output current is about 12% above its level. An hvt device on VG is compared with a copy of the ptat_bias current, and the excess is mirrored 60 times into VG, so the clamp cancels the second stage's pull-down while VDD returns. It is parked while HOLD is high. With it the overshoot was 39.7% at tt, 42.7% at ss_cold and 26.6% at ff_hot against 30%, and the outputs were back within 1% 8.5, 4.2 and 3.1 us after VDD returned (same command at b5a3ea6).

What was left has three parts:
- The trip itself sits 12% above the normal current, so that the clamp stays off with mismatch.
- The clamp must source the second stage's pull-down plus the ground-side charge of VG, which costs a few percent more.
- The excess path starts from off. At tt the outputs reach +40% within the first 0.4 us of the return before the clamp takes hold, then sit at +17 to +27%. At ss_cold the peak comes at the end of the edge.

A lower trip also slows the recovery, because the amplifier then unwinds its Miller capacitor with a small input. With the trip at +3.5% at ss_cold the recovery took 10.05 us.

The clamp was taken out again, because it also holds the loop after the start-up and moves the forced-offset calibration by two codes (note "VG clamp holds the loop after the start-up"). The row stays open: with the centred DAC and the four-clock controller it reads 240%, 73.6% and 71.7% (`make test` of 09441ac on a clean clone, extracted).

## Attempts against the 30% row

| attempt | clamp | tt | ss_cold | ff_hot | recovery, tt / ss_cold / ff_hot | result |
|---|---|---|---|---|---|---|
| 1 | hvt sense W=2 L=1.5, reference 25/50 of a PTAT unit, gain 5 x 6 | 57.4% | 44.3% | not run | 5.0 / 3.7 us | trip 27% above the normal current at tt |
| 2 | reference 22.5/50 of a unit, gain 5 x 12 | 49.2% | 34.5% | 39.6% | 8.8 / 10.05 / 2.8 us | trip spread over the corners (note "Clamp reference copy at another drain voltage") |
| 3 | hvt sense W=0.6 L=0.7, reference 21/50, minimum excess path | 21.4% | 42.7% | 9.3% | 0.8 / 1.2 / 0.8 us | clamp on in normal operation, outputs 5% and 10% low (note "Narrow hvt sense turned the clamp on") |
| 4 | hvt sense W=1 L=0.7, reference 36/50 | 39.7% | 42.7% | 26.6% | 8.5 / 4.2 / 3.1 us | taken out: holds the loop after the start-up |

Each figure is from `signoff sim signoff/watrim.toml supply_step --corner tt,ss_cold,ff_hot -j 2`. Attempt 1 was stopped before its ff_hot run. The figures of attempt 3 are measured against levels that the clamp had already pulled down.

A clamp that meets 30% at every corner needs a trip nearer the normal current than a fixed ratio to a PTAT reference allows with mismatch, and it must not act before calibration ends. The next candidate is armed by READY, which means a new input on the analog top, and a reference that stores the VSG of normal operation (sampled while HOLD is high and held slowly after READY), compared through a matched pair of bank devices, which would let the trip sit a few percent above the current itself.
