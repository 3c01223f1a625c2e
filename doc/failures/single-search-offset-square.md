# One search left an error that grows with the offset's square

During the search VG is held at the untrimmed core current, and the DAC unit current is a copy of it. With a forced +10.5 mV offset at tt the core ran low during the search, the code found was worth too little once the loop closed, and 2.06 mV was left (1.07 mV at -10.5 mV), against 1.5 mV (cal_offset bench, `signoff sim signoff/watrim.toml cal_offset --corner tt --at vos=10.5m --samples 0`, schematic).

Fix: the controller closes the loop on the first code for 4 clocks and then runs a 3-bit search over the eight codes around it, at the corrected current. The residual is 0.81 mV and 0.34 mV at tt and at most 0.85 mV over the corners (cal_offset bench in `signoff run signoff/watrim.toml`, schematic). READY moved from about 41 us to 63 to 73 us after EN (same bench), and settling is 71.3 us at worst (whole bench, ss_cold, 200 us ramp, schematic).
