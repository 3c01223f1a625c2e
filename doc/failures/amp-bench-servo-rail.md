# Amplifier block bench: the servo settled with OUT on a rail

benches/err_amp_alone.sp drove INP from an unbounded voltage source, 1000 times OUT - VG. With the folded amplifier at ff, 85 C the operating point converged with OUT at 1.976 V and INP at about -1.2 kV, a solution of the equations that no circuit reaches, and the input_offset row read -1.19e6 mV (`signoff sim signoff/err_amp.toml amp_alone --schematic`, run runs/v4_alone_ff_hot).

Fix: the servo is bounded to 0.1 V either side of INM through a tanh, as in the DAC bench. The bench then gives -0.045 mV at tt, -0.106 mV at ss, -40 C and -0.026 mV at ff, 85 C on the same netlist.
