# spec/table.md of signoff run signoff/fref2m.toml at 988ebaa
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency error after trim, from 2.000 MHz | at least -15, at most 15 | -10.251 | % | ss_cold_high cload=1e-12 temp=85 vdd=1.08 | -10.251 | 8.8807 | met |
| Supply current, clock running after trim | at most 8 | 7.0693 | uA | ff_hot_low cload=1e-12 temp=85 vdd=1.32 | 3.9812 | 7.0693 | met |
| Duty cycle of the clock output | at least 45, at most 55 | 47.867 | % | sf_hot cload=1e-12 temp=-40 vdd=1.32 | 47.867 | 51.176 | met |
| Phase noise at 1 MHz offset | at most -95 |  | dBc/Hz |  |  |  | not measured |
| Start-up time after power-on | at most 50 | 14.25 | us | ff_hot_low cload=1e-12 ramp=1e-06 | 0.28944 | 14.25 | met |
| Area of the whole block, bounding box | at most 12000 | 11708 | um2 | the bounding box of fref2m | 11708 | 11708 | met |
| Frequency error after trim, mismatch | at least -15, at most 15 | 4.8964 | % | tt cload=1e-12 temp=85, 3sigma of 20 samples | -4.7384 | 4.8964 | met |
| Supply current after trim, mismatch | at most 8 | 7.7541 | uA | tt cload=1e-12 temp=85, 3sigma of 20 samples | 3.3884 | 7.7541 | met |
| Duty cycle, mismatch | at least 45, at most 55 | 46.628 | % | tt cload=1e-12 temp=-40, 3sigma of 20 samples | 46.628 | 52.441 | met |
| Supply sensitivity of frequency, 1.08 V to 1.32 V | at most 2.5 | 1.7266 | % | ff_hot_low cload=1e-12 | 0.18511 | 1.7266 | met (stretch) |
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
| Shortest high or low time of clk, share of the period | at least 40 | 47.746 | % | sf_hot cload=1e-12 temp=-40 vdd=1.32 | 47.746 | 49.913 | met |
| Shortest high or low time of clk once settled after power-on, share of the settled period | at least 40 | 46.801 | % | ff_hot cload=1e-12 ramp=1e-06 | 46.801 | 49.323 | met |
