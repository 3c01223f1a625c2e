* Supply ramp and output loads at mid-compliance, both following the ramp
* The dc values serve the tempco bench's operating points. Every transient starts from uic at the ramp's zero.
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsrc1 src1 0 dc {vdd/2-0.1} pwl(0 0 {tramp} {vdd/2-0.1})
vsrc2 src2 0 dc {vdd/2-0.1} pwl(0 0 {tramp} {vdd/2-0.1})
vsrc3 src3 0 dc {vdd/2-0.1} pwl(0 0 {tramp} {vdd/2-0.1})
vsrc4 src4 0 dc {vdd/2-0.1} pwl(0 0 {tramp} {vdd/2-0.1})
vsnk1 snk1 0 dc {vdd/2+0.1} pwl(0 0 {tramp} {vdd/2+0.1})
vsnk2 snk2 0 dc {vdd/2+0.1} pwl(0 0 {tramp} {vdd/2+0.1})
