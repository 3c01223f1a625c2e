# watrim datasheet

watrim is a 10 uA bias generator for the receive chain of a SKY130 radio. A current-mode bandgap with split resistor dividers sets one reference current, which is flat over temperature and supply. A two-stage error amplifier holds the core's taps equal, and its offset, the largest error source of such a core, is removed at every enable by a 6-bit trim DAC and a small controller that searches the code on the amplifier itself. The current is copied to four cascoded PMOS sources and two cascoded NMOS sinks.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog blocks and the controller |
| EN | logic in | high: run and calibrate; low: power down and reset the controller |
| CLK | logic in | 1 MHz calibration clock |
| SRC1 to SRC4 | analog out | 10 uA sourced, compliance 0.3 V to VDD - 0.5 V |
| SNK1, SNK2 | analog out | 10 uA sunk, compliance 0.5 V to VDD - 0.3 V |
| READY | logic out | high once the code is found and held |
| TRIM[5:0] | logic out | the held code, for test |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 1 MHz, kit cell edges |
| load on each output | within its compliance range |

- EN must be held low until VDD is within range. With EN tied to a slowly rising supply the core starts, but the calibration would run below the amplifier's headroom and is not supported.
- CLK must run from EN to READY. Without a clock the controller stays at code 32 with the loop closed, so the outputs carry the untrimmed current. A clock that stops during a search leaves the loop open with VG held on its own capacitance, and the code is not finished until the clock returns.
- The outputs are valid from READY. READY rises at most 80 us after EN (settling row), and the calibration holds its code until EN falls.
- With EN low the supply current is below 0.5 uA (pd_current row).

## Calibration

At enable the start-up circuit kicks the core and lets go between 50% and 90% of its nominal current. Once its release has been seen for four clocks, the controller opens the loop and holds VG on its own gate capacitance, ties the amplifier's inputs together and takes the Miller capacitor out, so that the amplifier compares. Each trial has one clock with the first stage equalised and four to decide, and one extra DAC unit puts every trial half a step low, so the search ends on the code nearest the loop's null.

The first search decides bits 5 to 1 with VG held at the untrimmed current. The offset moves that current by about 1.5% a millivolt, and with it the DAC's step, so the first result lies up to 12 codes above the nearest code at the ends of the trim range. The loop is closed on that code for three clocks, so that VG follows the corrected current, and a second search of 4 bits covers the sixteen codes from 12 below the first result to 3 above. The loop is then closed for good and READY rises. The two searches take nine trials of five clocks each, and the whole sequence about 60 clocks from the release.

Calibration removes the amplifier's offset only. The mismatch of M1 against M2, of one divider's tap ratio against the other's and of each output's copy stays in the output, and sets the output spread after calibration.
