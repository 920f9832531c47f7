driver devices: rppd termination value and NMOS current
* ----------------------------------------------------------------------------
* driver_devices.sp    device figures for sizing the driver
* ----------------------------------------------------------------------------
* ---- termination resistor ----
Vt   top 0 {vdd}
Xr1  top rb 0 rppd w=20e-6 l=3.58e-6 b=0
Vr1  rb 0 0
* ---- nmos current per width at vds 0.5 ----
Vg   g 0 0.8
Vd   d 0 0.5
Xn1  d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Xn2  d g2 0 0 sg13_lv_nmos w=10u l=0.5u ng=4
Vg2  g2 0 0.6
.control
op
print v(top)/i(vr1)
dc vg 0.5 1.1 0.05
let id = -i(vd)
print v(g) id
.endc
.end
