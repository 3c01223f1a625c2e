# Folded amplifier: the enable switch cut the PTAT units' current

MEN, the PMOS switch that cuts the leakage of the lvt units on VPT while EN is low, carries every unit on VPT: the tail, the three units of the sink bias and the second stage's unit, 6.5 uA at tt against 2.8 uA before folding. At W=8, L=0.5 it dropped about 10 mV. The units run in weak inversion with VPT held from VDD, so each millivolt at their sources takes about 3% off their current: the amplifier drew 13.1 uA at tt against 14.4 uA with the switch at L=0.15, and the trim step grew with the smaller gm1, to 0.95 mV at ss, -40 C against the 1.0 mV limit (DAC bench, schematic, first run queue in runs/s_misc_tt and runs/s_misc_ss_cold, since replaced).

Fix: MEN is W=40, L=0.5 (four fingers of 10 um), which drops about 1 mV. L stays at 0.5 because the strips of an L=0.15 device are too close for the via pads of the layout.
