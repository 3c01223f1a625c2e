# Core and bank cascodes of different sizes

M1 and M2 had W=20 L=1 lvt cascodes and the bank W=100 L=1. The narrower cascode needs more VSG, so M1 sat at 0.21 V VSD against 0.29 V for the bank devices, and the outputs came out 2.6% above the core current (untrimmed bench at tt, schematic).

Fix: M1, M2 and every bank source now have the same pfet_01v8_lvt W=100 L=1 cascode, so they see one VSD. Outputs and core now agree within 0.1% in the same run.
