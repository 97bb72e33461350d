* Ideal stand-in of the mvb cell with known waveforms: 2.5 MHz, drain swing 0.45 V,
* capacitor amplitude 0.30 V, tail low at 0.35 V, supply current 1.25 uA.
.subckt mvb vdd vss nbias vcas lbias ctrim0 ctrim1 d1 d2
Vd1 d1 vss PULSE(0.70 1.15 0 2n 2n 198n 400n)
Vd2 d2 vss PULSE(1.15 0.70 0 2n 2n 198n 400n)
Vs1 s1 vss PULSE(0.45 0.75 0 199n 199n 1p 400n)
Vs2 s2 vss PULSE(0.75 0.45 0 199n 199n 1p 400n)
Vtail tail vss PULSE(0.35 0.55 0 199n 199n 1p 400n)
Isupply vdd vss 1.25u
.ends
