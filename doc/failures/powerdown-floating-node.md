# Start-up node XB floated with EN low

With EN low, ptat_bias pulls VPT to VDD and MXOFF holds X at ground, so both devices on XB (the ptat load MI1P and MI1N) are off and nothing else drives it. The supply ramp couples XB to about 1.2 V at tt, where the OKR inverter (MI2P, MI2N) conducts from VDD to ground. Leakage then pulls XB up to VDD within about 2 ms at tt, and a reading taken that late shows only a few nA and hides the fault. The pd_current bench therefore reads the supply current 90 to 100 us after a 10 us ramp with EN held low.

Fix: MXBOFF (pfet_01v8 W=0.42 L=1, the size of the Y inverter's pfet) pulls XB to VDD while EN is low. XB high is the state that the start-up begins from, so KICK_B still goes low and the kicks still start with EN. The device is off whenever EN is high.

| corner | before | after |
|---|---|---|
| tt | 1.31 uA | 0.0038 uA |
| ss, -40 C | 0.035 uA | 0.0021 uA |
| ff, 85 C | 0.205 uA | 0.205 uA |

Supply current with EN low, pd_current bench, schematic. At ff, 85 C the current that is left is the off-state leakage of five W=0.84 L=0.15 inverter pfets whose outputs are low with EN low (MI2P, MP3P, MHIP and MOK3P in the start-up, MRP3 in cal_sw), about 37 nA each.

The operating points of every gate node of the chip, printed 100 us after the ramp with EN low at the three corners, put all but two more at a rail, and neither of the two floats:

- A3 (0.36 to 0.47 V) is held by the replica PNP Q3 at the off-state leakage of MQB and MQH. The device that it gates, MCB, has its tail MCT off.
- NCD (0.20 to 0.38 V) is held by the diode MCLA at the leakage of the comparator tail. MCLB, which it gates, has X held at ground by MXOFF, so it carries no current.

The idle, startup and release benches give the same figures at tt with and without MXBOFF (47.46 uA, start-up within the ramp, 72.94% release), and the startup bench gives the same start-up times and release currents at ss, -40 C and ff, 85 C (within 0.001 us and 0.01 pA).
