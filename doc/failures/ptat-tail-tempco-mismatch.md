# Tempco over mismatch with a PTAT amplifier tail

With the cascoded ptat_bias and today's amplifier, the tempco bench over 30 mismatch samples at tt gives 55.5 to 269.8 ppm/C, and 9 samples are over the 120 ppm/C of the tempco_mismatch row (`signoff sim signoff/watrim.toml tempco --corner tt --samples 30`, schematic). The worst is sample 7 at code 19, then samples 16 and 13 at code 25 (160.9 and 151.9 ppm/C). At ss_cold the first 10 samples give 60.8 to 303.8 ppm/C, 3 of them over, where the cell before gave 57.1 to 128.3 ppm/C on the same command (`--corner ss_cold --samples 10`, schematic). The nominal part is unchanged or better: 63.9 ppm/C at tt and 63.5 ppm/C at ss_cold (69.7 before). Note that ptat_bias now has more devices, so every sample draws differently from earlier runs and samples cannot be compared one by one.

Cause: the amplifier's offset less the held trim now drifts further with temperature. The DAC transfer bench at tt (`signoff sim signoff/watrim.toml dac --corner tt --at temp=-40,85`, schematic) shows the trim span falling from 27.3 mV at -40 C through 24.7 mV at 27 C to 22.7 mV at 85 C, 17% over the range, where the cell before held it within 2.4% (24.7, 24.7 and 24.1 mV). The old cell's tail rose only 14% over the range, and with today's pair and loads that happened to keep the step nearly flat. Samples near mid-scale (sample 4 at code 30, 129.6 ppm/C) are also worse, so the untrimmed offset follows the tail as well, not only the held trim.

Fix: none in ptat_bias, whose rows ask for the PTAT law that causes it. The trim's weighting has to follow the tail in the amplifier (the degenerated loads planned there, or the DAC's unit current), and the repaired ptat_bias should land together with that change. Until then the tempco_mismatch row fails at tt.

The DAC's weighting was then found to come from its mirror between L=5 diodes and L=20 units (failure note "Trim DAC mirror between different channel lengths"). With diodes of the units' own geometry the tempco over mismatch at tt fell to 55.4 to 88.6 ppm/C on the schematic, but that DAC broke the search at ss, -40 C, so both were held out. They came back together once the DAC's gate line had its follower (commit 975a064). The tempco bench over 30 mismatch samples at tt, with the core, the amplifier and the DAC extracted, then gives 50.6 to 108.4 ppm/C, worst at sample 21, and 59.1 ppm/C for the nominal part (`signoff sim signoff/watrim.toml tempco --corner tt --samples 30`).
