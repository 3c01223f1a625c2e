* Trim bits and their complements from the level on node code, rounded to the nearest integer
bd0 d0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bd1 d1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bd2 d2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bd3 d3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bd4 d4 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bd5 d5 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bd0b d0_b 0 v = {vdd} - v(d0)
bd1b d1_b 0 v = {vdd} - v(d1)
bd2b d2_b 0 v = {vdd} - v(d2)
bd3b d3_b 0 v = {vdd} - v(d3)
bd4b d4_b 0 v = {vdd} - v(d4)
bd5b d5_b 0 v = {vdd} - v(d5)
