# Calibrated output off centre at tt

The calibrated outputs sat 1.6% below 10 uA at tt (whole bench, code 31, 9.839 uA on SRC1). About -1% of that is the core's own term, and the rest came from the trim. The steered DAC balances its units between codes 31 and 32, so a part with no offset nulls at code 31.5, and one code is worth about 1.35% of output. The half-step unit added one unit on OUTB in compare mode, which made the search end on the nearest code, but the nearest code to 31.5 is always half a step away. No scale of the core's resistors or of the bank alone could then bring the nominal part within 0.5%, because the result jumps between -0.57% at code 31 and +0.78% at code 32 on a difference of 0.055 mV at the amplifier's input.

## Fix

The half-step unit (MUH, switch MSH) now sinks from OUTA in normal mode and is off in compare mode. In normal mode the DAC then runs from -62 to +64 units and balances on code 31. In compare mode the unit is off, so every trial still sits half a step below the loop at its code and the search still ends on the nearest code. MSH needs the complement of CMPMODE. A local inverter (MINVP, MINVN) makes it inside trim_dac, so the block keeps its ports and every bench that places it is unchanged.

The remaining -1% is the core's, and it is removed in the bank. The four sources (MSRC1 to MSRC4) and the sink reference (MREF) are now W=50.5 against M2's W=50, with the same L=8. The core and its drawn resistors are unchanged, and the DAC's unit current is copied from VG by its own MR, so it does not see the bank.

## Results

Every figure is from the chip with the core, the amplifier and the DAC from their capacitance-only extractions and the other blocks from their schematics. The whole bench is `signoff sim signoff/watrim.toml whole --corner tt --at tramp=10u`, and the DAC rows come from `signoff sim signoff/watrim.toml dac --corner tt,ss_cold,ff_hot`.

| figure | before | new DAC, old bank | after |
|---|---|---|---|
| code found at tt | 31 | 31 | 31 |
| SRC1 at tt | 9.8391 uA | 9.9019 uA | 9.9995 uA |
| SNK1 at tt | 9.8417 uA | 9.9045 uA | 10.002 uA |
| iout_err_pct at tt | 1.609% | 0.981% | 0.0206% |
| dac_span, worst at ss_cold | 24.21 mV | | 23.81 mV |
| dac_step, worst at ff_hot | 0.8023 mV | | 0.8027 mV |

The span is now taken from code 31, where the DAC balances, and its short side has 62 units against 63 before. The DAC alone (`signoff run signoff/trim_dac.toml`, extracted, OUTA and OUTB at the corner's fold level) balances at code 31 to within 0.003 of a unit at every corner, and its step error is unchanged (0.13% to 0.23%).
