# Start-up kick on VG fought the loop

Pulling VG down directly had two outcomes, both wrong. With the loop switch closed, the amplifier's pull-up fought the kick: an 8 uA kick moved VG at 0.015 V/us and the core took over 15 us to start. With a stronger kick the core overshot to 170% before the release was seen, the amplifier then slewed VG up into the dead zone below 40% of nominal, and the start-up kicked again, a relaxation oscillation. Opening the loop switch during the kick removed the fight but wound up the Miller capacitor, with the same oscillation after release.

Fix: the start-up injects about 1.5 uA into INA instead. The amplifier sees INA above INB and pulls VG down with its own output stage, so nothing fights it and the Miller capacitor carries the right charge at release. The core starts about 3 us after EN at tt and settles with no overshoot (untrimmed bench at tt, schematic); the start-up rows now give at most 1.9 us (startup bench, every corner).
