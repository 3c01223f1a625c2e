# Slower clock edges in the chip benches saved little

The chip benches drive CLK through a kit buffer from a pulse source with 2 ns edges, and each edge is a breakpoint at which ngspice shortens its step. We tried 10 ns edges on the cal bench (sample 1 at tt, with KLU and trtol 7). The run went from 4507 to 4121 accepted time points and from 19.5 to 19.0 s, while the outputs moved by 0.0001% and the offset averages by 0.1 uV.

Dropped: the saving is 3%, and the clock's edges are shared with the whole bench, whose settling figure is read at an edge.
