# spec/table.md of signoff run signoff/fref2m.toml at 69ec4f6
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error after trim, from 2.000 MHz | at least -15, at most 15 | -10.257 | % | ss_cold_high cload=1e-12 temp=85 vdd=1.08 | -10.257 | 8.9254 | met |
| Supply current, clock running after trim | at most 8 | 7.1398 | uA | ff_hot_low cload=1e-12 temp=85 vdd=1.32 | 3.8849 | 7.1398 | met |
| Duty cycle of the clock output | at least 45, at most 55 | 48.098 | % | sf_hot cload=1e-12 temp=-40 vdd=1.32 | 48.098 | 51.45 | met |
| Phase noise at 1 MHz offset | at most -95 |  | dBc/Hz |  |  |  | not measured |
| Start-up time after power-on | at most 50 | 14.106 | us | fs_cold cload=1e-12 ramp=1e-06 | 0.36628 | 14.106 | met |
| Area of the whole block, bounding box | at most 12000 | 11708 | um2 | the bounding box of fref2m | 11708 | 11708 | met |
| Frequency error after trim, mismatch | at least -15, at most 15 | 4.9285 | % | tt cload=1e-12 temp=85, 3sigma of 20 samples | -4.6292 | 4.9285 | met |
| Supply current after trim, mismatch | at most 8 | 7.661 | uA | tt cload=1e-12 temp=85, 3sigma of 20 samples | 3.2749 | 7.661 | met |
| Duty cycle, mismatch | at least 45, at most 55 | 46.923 | % | tt cload=1e-12 temp=-40, 3sigma of 20 samples | 46.923 | 52.624 | met |
| Supply sensitivity of frequency, 1.08 V to 1.32 V | at most 2.5 | 1.7904 | % | ff_hot_low cload=1e-12 | 0.15762 | 1.7904 | met (stretch) |
| Core oscillates: drain-to-drain swing amplitude, settled | at least 0.1 | 0.10905 | V | ss_cold | 0.10905 | 0.25802 | met |
| Tail M9 headroom: least VDS over a period, less vdss | at least 0 | 0.016783 | V | fs_cold | 0.016783 | 0.11579 | met |
| Drift over -40 C to 85 C at a held trim code, against 27 C | at least -9, at most 9 | 7.4375 | % | ff_hot_low | -7.0926 | 7.4375 | met |
| Drift over 1.08 V to 1.32 V at a held trim code, against 1.2 V | at least -1.5, at most 1.5 | -1.145 | % | sf_hot | -1.145 | 0.92055 | met |
| Largest step of f between neighbouring R codes | at most 3 | 0.45016 | % | tt ccode=0 temp=27 vdd=1.2 | 0.29442 | 0.45016 | met |
| Least step of f between neighbouring R codes (f rises with the code) | at least 0 | 0.11907 | % | ss_cold ccode=3 temp=27 vdd=1.2 | 0.11907 | 0.24631 | met |
| Overlap of the R range of neighbouring C codes | at least 0 | 1.5263 | % | ss_cold ccode=0 temp=27 vdd=1.2 | 1.5263 | 7.921 | met |
| Bias start-up after en rises, first and second enable | at most 20 | 12.655 | us | ss_cold ramp=1e-06 | 10.107 | 12.655 | met |
| Second enable against the first | at least -10, at most 10 | -0.010905 | % | ss_cold ramp=0.0001 | -0.010905 | 0.0098614 | met |
| Bias start-up from 90 % of a supply ramp, en tied to the supply | at most 20 | 12.415 | us | ss_cold ramp=1e-06 | 0 | 12.415 | met |
| Largest start-up device current after start, share of the current of M10 | at most 1 | 0.51305 | % | ff_hot_low temp=85 vdd=1.32 | 0.00033814 | 0.51305 | met |
| Shortest high or low time of clk, share of the period | at least 40 | 48.01 | % | sf_hot cload=1e-12 temp=-40 vdd=1.32 | 48.01 | 49.911 | met |
| Shortest high or low time of clk once settled after power-on, share of the settled period | at least 40 | 46.708 | % | ss_cold cload=1e-12 ramp=0.0001 | 46.708 | 49.407 | met |
