# spec/table.md of signoff run signoff/fref2m.toml at commit 226c987 (extracted cells, eight runs at a time on six cores)
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error after trim, from 2.000 MHz | at least -15, at most 15 | 24.777 | % | ff_hot_low cload=1e-12 temp=85 vdd=1.32 | -9.5585 | 24.777 | missed |
| Supply current, clock running after trim | at most 8 | 10.42 | uA | ff_hot cload=1e-12 temp=85 vdd=1.32 | 4.2146 | 10.42 | missed |
| Duty cycle of the clock output | at least 45, at most 55 | 45.093 | % | ss_cold_high cload=1e-12 temp=-40 vdd=1.32 | 45.093 | 48.638 | met |
| Phase noise at 1 MHz offset | at most -95 |  | dBc/Hz |  |  |  | not measured |
| Start-up time after power-on | at most 50 |  | us |  |  |  | not measured |
| Area of the whole block, bounding box | at most 12000 | 10363 | um2 | the bounding box of fref2m | 10363 | 10363 | met |
| Frequency error after trim, mismatch | at least -15, at most 15 | -10.655 | % | tt cload=1e-12 temp=-40, 3sigma of 20 samples | -10.655 | 9.0865 | met |
| Supply current after trim, mismatch | at most 8 | 8.5934 | uA | tt cload=1e-12 temp=85, 3sigma of 20 samples | 4.0931 | 8.5934 | missed |
| Duty cycle, mismatch | at least 45, at most 55 | 40.975 | % | tt cload=1e-12 temp=-40, 3sigma of 20 samples | 40.975 | 51.543 | missed |
| Supply sensitivity of frequency, 1.08 V to 1.32 V | at most 2.5 | 11.887 | % | ff_hot_low cload=1e-12 | 0.087791 | 11.887 | missed (stretch) |
| Core oscillates: drain-to-drain swing amplitude, settled | at least 0.1 | 0.10503 | V | fs_cold | 0.10503 | 0.23415 | met |
| Tail M9 headroom: least VDS over a period, less vdss | at least 0 | 0.0059661 | V | fs_cold | 0.0059661 | 0.097519 | met |
| Drift over -40 C to 85 C at a held trim code, against 27 C | at least -9, at most 9 | 16.923 | % | ff_hot | -9.6043 | 16.923 | missed |
| Drift over 1.08 V to 1.32 V at a held trim code, against 1.2 V | at least -1.5, at most 1.5 | 10.186 | % | ff_hot_low | -3.1551 | 10.186 | missed |
| Largest step of f between neighbouring R codes | at most 3 | 0.47954 | % | sf_hot ccode=0 temp=27 vdd=1.2 | 0.38717 | 0.47954 | met |
| Least step of f between neighbouring R codes (f rises with the code) | at least 0 | 0.22594 | % | ss_cold ccode=3 temp=27 vdd=1.2 | 0.22594 | 0.29846 | met |
| Overlap of the R range of neighbouring C codes | at least 0 | 8.7293 | % | ss_cold ccode=0 temp=27 vdd=1.2 | 8.7293 | 10.233 | met |
| Bias start-up after en rises, first and second enable | at most 20 | 10.509 | us | ss_cold_high ramp=1e-06 | 4.8667 | 10.509 | met |
| Second enable against the first | at least -10, at most 10 | 11.704 | % | ss_cold_high ramp=1e-06 | -11.578 | 11.704 | missed |
| Bias start-up from 90 % of a supply ramp, en tied to the supply | at most 20 | 14.047 | us | ss_cold ramp=1e-06 | 0 | 14.047 | met |
