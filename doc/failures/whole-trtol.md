# The whole bench needs the XSPICE trtol of 1

With XSPICE devices in a netlist, ngspice lowers trtol from 7 to 1. The cal, untrimmed, cal_offset and tempco benches restore 7 (`set xtrtol=7`), and their figures agree with the runs at 1 within 0.001 mV and 0.01%. We tried the same in the whole bench. It halved the runs (ss_cold, 200 us ramp: 112 s to 50 s), but the settling figure moved from 75.29 to 76.29 us at ss_cold with the 200 us ramp (74.29 to 74.30 us with the 10 us ramp) and vg_droop_mv by up to 0.045 mV (0.2256 to 0.1815 mV at ss_cold). Both are read at an edge, so they follow where the time steps fall. The settling time of an output that enters its band close to a clock edge moves by a whole clock period.

Dropped. The whole bench keeps trtol at 1 and carries the vg_droop row, so the cal bench runs only the mismatch samples.
