* Supply ramp and output loads at mid-compliance, both following the ramp
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vsrc1 src1 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc2 src2 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc3 src3 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsrc4 src4 0 pwl(0 0 {tramp} {vdd/2-0.1})
vsnk1 snk1 0 pwl(0 0 {tramp} {vdd/2+0.1})
vsnk2 snk2 0 pwl(0 0 {tramp} {vdd/2+0.1})
