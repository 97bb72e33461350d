* Ideal stand-in of the mvb cell whose frequency follows temperature and supply by known slopes:
* 2 MHz at 27 C and 1.2 V, 0.1 % per degree and 5 % per volt.
.subckt mvb vdd vss nbias vcas lbias ctrim0 ctrim1 d1 d2
.param fnom=2e6
Bd1 d1 vss V = 0.9 + 0.2 * sin(6.2831853 * fnom * (1 + 0.001 * (temper - 27)) * (1 + 0.05 * (v(vdd) - 1.2)) * time)
Vd2 d2 vss 0.9
Vs1 s1 vss 0.6
Vs2 s2 vss 0.6
.ends
