M5 load at VDS = 0: drain noise against 4kT gds
.lib cornerMOSlv.lib mos_tt
.temp 27
Vs s 0 dc 1.2 ac 1
Vg g 0 0
Rb d s 1e12
XM5 d g s s sg13_lv_pmos w=0.15u l=8u ng=1

* The drain floats on Rb, so VDS is 0 and the device carries no current. The noise
* voltage at d over (rds || Rb) is the drain noise current.
.control
op
let gds = @n.xm5.nsg13_lv_pmos[gds]
let id = @n.xm5.nsg13_lv_pmos[ids]
print gds id
noise v(d) Vs dec 1 1e6 1e6
print onoise_spectrum
.endc
.end
