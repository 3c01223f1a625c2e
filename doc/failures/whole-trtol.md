# The whole bench and the tempco steps need the XSPICE trtol of 1

With XSPICE devices in a netlist, ngspice lowers trtol from 7 to 1. The cal, untrimmed and cal_offset benches and the tempco bench's calibration run restore 7 (`set xtrtol=7`), and their figures agree with the runs at 1 within 0.001 mV and 0.01%.

We tried the same in the whole bench. With KLU in both, it cut the four runs at tt and ss_cold from 305 s to 180 s, but the settling figure moved from 75.29 to 76.29 us at ss_cold with the 200 us ramp (74.29 to 74.30 us with the 10 us ramp) and vg_droop_mv by up to 0.045 mV (0.2256 to 0.1815 mV at ss_cold). Both are read at an edge, so they follow where the time steps fall. The settling time of an output that enters its band close to a clock edge moves by a whole clock period.

We also tried trtol 7 in the tempco bench's temperature steps. It saved about 10 s a run, but the box figure moved by up to 0.012 ppm/C (69.7394 to 69.7279 ppm/C at ss_cold, 72.5615 to 72.5522 ppm/C in sample 2 at tt). A point's output moved by about 1.5 parts per million, and the box figure over 125 C turns a change of 1 ppm in one point into 0.008 ppm/C.

Dropped in both. The whole bench keeps trtol at 1 and carries the vg_droop row, so the cal bench runs only the mismatch samples. The tempco steps keep trtol at 1, and their figures are unchanged.
