# Start-up release above 90% at fs, -40 C, 1.62 V

`make crossings` ran the startup_release_ff_cold row (release share at -40 C and 1.62 V) at every crossing. At fs, -40 C, 1.62 V the start-up let go at 90.87% of nominal, against the 90% bound of the release window; ff, -40 C, 1.62 V gave 89.19% and ff with high resistors at -40 C, 1.62 V 89.60%. Over all the crossings the release ran from 61.2% (ss, 85 C, 1.62 V) to 90.9%, so the window was used off centre: 11 points to the lower bound, under 1 to the upper. A release share near 100% in a mismatch sample would leave the start-up injecting into a running core.

Cause: the reference units MQB and MQH (five while CORE_OK is low) set the current in the replica PNP Q3 and so the core current at which X rises. Slow PMOS and fast NMOS at -40 C give the highest ratio of that reference to the core's PTAT current.

Tried: MQB alone from W=1.4 to 1.33. MQB is one unit of five while CORE_OK is low, so the release moved by 1% at ff, -40 C and not at all at fs, -40 C (release bench, extracted core, `signoff sim signoff/crossings/crossings.toml release --corner ...`).

Fix: all five reference units from W=1.4 to 1.1 (L=2), so the 5:1 hysteresis stays. The release is not proportional to the reference (the kick into INA moves node A while CORE_OK is low): W=1.2 gave 58.6 to 88.6%, W=1.1 gives 57.0 to 86.4% over tt, ss_cold, ff_hot and the eight crossings (release bench, extracted core). The re-engage share stays at 37 to 60%.
