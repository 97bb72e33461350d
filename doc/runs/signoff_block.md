# spec/table.md of signoff run signoff/fref2m.toml at 2c93785
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error after trim, from 2.000 MHz | at least -15, at most 15 | -9.4543 | % | ff_hot_low cload=1e-12 temp=-40 vdd=1.08 | -9.4543 | 7.9835 | met |
| Supply current, clock running after trim | at most 8 | 7.2102 | uA | ss_cold_high cload=1e-12 temp=85 vdd=1.32 | 3.5482 | 7.2102 | met |
| Duty cycle of the clock output | at least 45, at most 55 | 47.519 | % | ff_hot_low cload=1e-12 temp=85 vdd=1.32 | 47.519 | 51.255 | met |
| Phase noise at 1 MHz offset | at most -95 |  | dBc/Hz |  |  |  | not measured |
| Start-up time after power-on | at most 50 | 14.298 | us | ss_cold cload=1e-12 ramp=1e-06 | 0.30994 | 14.298 | met |
| Area of the whole block, bounding box | at most 12000 | 11661 | um2 | the bounding box of fref2m | 11661 | 11661 | met |
| Frequency error after trim, mismatch | at least -15, at most 15 | -16.671 | % | tt cload=1e-12 temp=-40, 3sigma of 20 samples | -16.671 | 11.513 | missed |
| Supply current after trim, mismatch | at most 8 | 7.2413 | uA | tt cload=1e-12 temp=85, 3sigma of 20 samples | 3.4188 | 7.2413 | met |
| Duty cycle, mismatch | at least 45, at most 55 | 47.893 | % | tt cload=1e-12 temp=-40, 3sigma of 20 samples | 47.893 | 51.685 | met |
| Supply sensitivity of frequency, 1.08 V to 1.32 V | at most 2.5 | 1.5015 | % | sf_hot cload=1e-12 | 0.31566 | 1.5015 | met (stretch) |
| Core oscillates: drain-to-drain swing amplitude, settled | at least 0.1 | 0.14341 | V | fs_cold | 0.14341 | 0.26216 | met |
| Tail M9 headroom: least VDS over a period, less vdss | at least 0 | 0.016783 | V | fs_cold | 0.016783 | 0.11579 | met |
| Drift over -40 C to 85 C at a held trim code, against 27 C | at least -9, at most 9 | -9.2156 | % | ff_hot_low | -9.2156 | 7.5166 | missed |
| Drift over 1.08 V to 1.32 V at a held trim code, against 1.2 V | at least -1.5, at most 1.5 | -1.1594 | % | sf_hot | -1.1594 | 0.61948 | met |
| Largest step of f between neighbouring R codes | at most 3 | 0.54739 | % | sf_hot ccode=0 temp=27 vdd=1.2 | 0.47948 | 0.54739 | met |
| Least step of f between neighbouring R codes (f rises with the code) | at least 0 | 0.23111 | % | sf_hot ccode=2 temp=27 vdd=1.2 | 0.23111 | 0.32879 | met |
| Overlap of the R range of neighbouring C codes | at least 0 | 11.439 | % | tt ccode=0 temp=27 vdd=1.2 | 11.439 | 14.231 | met |
| Bias start-up after en rises, first and second enable | at most 20 | 12.574 | us | ss_cold ramp=1e-06 | 9.9042 | 12.574 | met |
| Second enable against the first | at least -10, at most 10 | -0.01177 | % | ss_cold ramp=1e-06 | -0.01177 | 0.00075425 | met |
| Bias start-up from 90 % of a supply ramp, en tied to the supply | at most 20 | 12.333 | us | ss_cold ramp=1e-06 | 0 | 12.333 | met |
| Largest start-up device current after start, share of the current of M10 | at most 1 | 0.51299 | % | ff_hot_low temp=85 vdd=1.32 | 0.00033813 | 0.51299 | met |
