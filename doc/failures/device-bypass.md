# Device bypass moved the calibrated outputs

We tried `bypass=1` in the cal bench's options, with KLU, to skip the evaluation of devices whose terminal voltages had not moved. On sample 1 at tt it cut the run from 32 s to 23 s, but it moved every output by 0.07% (isrc1 9.74750 to 9.74057 uA), the residual offset by 0.002 mV and vg_droop_mv from 0.181 to 0.394 mV. Bypass reuses stale device currents in the slowly settling loop, so the error is in the settled state and not only in the edges.

Dropped. The benches run without bypass.
