Settled clock shift after a charge pulse on the bias line, with and without its filter capacitor
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2 cf=4p ia=0
.temp 27
.include ../../cells/mvb.spice
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* 1 uA into a replica of M9, then 400 kOhm and cf to the gate of M9 (a pole near 100 kHz at 4 pF).
* The pulse puts 0.5 fC on the replica's drain, where noise of the bias devices would enter.
Vdd vdd 0 {vdd}
Ib vdd nb0 1u
XMB nb0 nb0 0 0 sg13_lv_nmos w=1u l=2u ng=1
Rf nb0 nbias 400k
Cf nbias 0 {cf}
Iinj 0 nb0 PULSE(0 {ia} 10u 1n 1n 10n 1)
Xdut vdd 0 nbias 0 d1 d2 mvb
.ic v(d1)={vdd-0.05} v(d2)={vdd-0.35} v(nb0)=0.5 v(nbias)=0.5

.control
let shift_ns = vector(4)
let k = 0
foreach c 4p 1f
  foreach a 0 50n
    alterparam cf = $c
    alterparam ia = $a
    reset
    tran 1n 30u 0 uic
    let vd = v(d1) - v(d2)
    meas tran tc when vd=0 rise=1 from=25u
    let shift_ns[k] = tc * 1e9
    let k = k + 1
  end
end
let settled_4p_ns = shift_ns[0] - shift_ns[1]
let settled_1f_ns = shift_ns[2] - shift_ns[3]
print settled_4p_ns settled_1f_ns
.endc
.end
