Bias and pump start-up from EN and from a supply ramp
.option method=gear reltol=1e-4

* case 1: steady supply, EN rises at 10 us through a kit cell
VDD1 vdd1 0 {vdd}
VEN1 enin1 0 pwl(0 0 10u 0 10.005u {vdd})
Xen1 en1 enin1 vdd1 0 sg13g2_buf_1
Xbias1 vdd1 0 en1 pbias1 nbias1 vcasp1 vcasn1 vref1 bias
Xpump1 vdd1 0 en1 nbias1 vpump1 pump
XRA1 vpump1 la1 0 rhigh w=0.5u l=67.5u
XRB1 la1 lb1 0 rhigh w=0.5u l=67.5u
XRC1 lb1 lc1 0 rhigh w=0.5u l=67.5u
XRD1 lc1 0 0 rhigh w=0.5u l=67.5u
XTN1 tnd1 nbias1 0 0 sg13_lv_nmos w=1u l=4u
VTN1 tnd1 tnf1 0
ETN1 tnf1 0 nbias1 0 1

* case 2: EN tied high through a kit cell, supply ramps from 0 in 10 us at 10 us
VDD2 vdd2 0 pwl(0 0 10u 0 20u {vdd})
Xen2 en2 vdd2 vdd2 0 sg13g2_buf_1
Xbias2 vdd2 0 en2 pbias2 nbias2 vcasp2 vcasn2 vref2 bias
Xpump2 vdd2 0 en2 nbias2 vpump2 pump
XRA2 vpump2 la2 0 rhigh w=0.5u l=67.5u
XRB2 la2 lb2 0 rhigh w=0.5u l=67.5u
XRC2 lb2 lc2 0 rhigh w=0.5u l=67.5u
XRD2 lc2 0 0 rhigh w=0.5u l=67.5u
XTN2 tnd2 nbias2 0 0 sg13_lv_nmos w=1u l=4u
VTN2 tnd2 tnf2 0
ETN2 tnf2 0 nbias2 0 1

.save v(vdd2) v(vpump1) v(vpump2) i(vtn1) i(vtn2)
.tran 0.1u 300u 0 50n

.control
set num_threads=1
run

* final values over the last 50 us
meas tran ib1_fin avg i(vtn1) from=250u to=300u
meas tran vp1_fin avg v(vpump1) from=250u to=300u
meas tran ib2_fin avg i(vtn2) from=250u to=300u
meas tran vp2_fin avg v(vpump2) from=250u to=300u

* reference times: EN edge, and the supply at 95 %
let vdd_fin = v(vdd2)[length(time)-1]
let vdd_95 = 0.95*vdd_fin
meas tran tref2 when v(vdd2)=$&vdd_95 rise=1
let tref1 = 10u

* relative error of each signal, and its last exit from the 5 % band
let ib1_err = abs(i(vtn1)/ib1_fin - 1)
let vp1_err = abs(v(vpump1)/vp1_fin - 1)
let ib2_err = abs(i(vtn2)/ib2_fin - 1)
let vp2_err = abs(v(vpump2)/vp2_fin - 1)
meas tran ib1_last when ib1_err=0.05 cross=last
meas tran vp1_last when vp1_err=0.05 cross=last
meas tran ib2_last when ib2_err=0.05 cross=last
meas tran vp2_last when vp2_err=0.05 cross=last

let en_bias_us = 1e6*(ib1_last - tref1)
let en_vpump_us = 1e6*(vp1_last - tref1)
let ramp_bias_us = 1e6*(ib2_last - tref2)
let ramp_vpump_us = 1e6*(vp2_last - tref2)
let startup_us = max(vecmax(en_bias_us), max(en_vpump_us, max(ramp_bias_us, ramp_vpump_us)))
let ib1_na = -1e9*ib1_fin
let ib2_na = -1e9*ib2_fin
echo "en_bias_us = $&en_bias_us"
echo "en_vpump_us = $&en_vpump_us"
echo "ramp_bias_us = $&ramp_bias_us"
echo "ramp_vpump_us = $&ramp_vpump_us"
echo "ib_en_na = $&ib1_na"
echo "ib_ramp_na = $&ib2_na"
echo "vpump_en_v = $&vp1_fin"
echo "vpump_ramp_v = $&vp2_fin"
echo "startup_us = $&startup_us"
.endc
.end
