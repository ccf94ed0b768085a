Bias and pump start-up with every block that they feed
.param vin=0.5 vdd_at=1n vdd_rise=5u en_at=20u en_rise=5n period={1/15k}

* Supply and EN, by default the supply up from 5 us and EN rising at 20 us. en_at = vdd_at with
* en_rise = vdd_rise ties EN to the ramping supply.
VDD vdd 0 pwl(0 0 {vdd_at} 0 {vdd_at+vdd_rise} {vdd})
VENSRC en_src 0 pwl(0 0 {en_at} 0 {en_at+en_rise} {vdd})
REN en_src en 1k
CEN en 0 1p

* Auto-zero clock through the pin's source resistance and load
VCLKSRC clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
RCLK clk_src clk 1k
CCLK clk 0 1p

* Held reference and ADC reference load
CHOLD vin 0 10p
.ic v(vin)={vin}
CLOAD vout 0 20p

* Every block but the sequencer, whose outputs sit at their reset levels (SENSE and STROBE low,
* HOLD high, code 100000) until the first trial, about three periods after EN. Kit tie cells hold
* them, so the run needs no co-simulation and keeps ngspice's own truncation tolerance.
XPUMP vdd 0 en nbias vpump pump
XCORE vdd 0 vpump nbias en clk vin vout vout lo hi lo cmp lo lo lo lo lo hi azbuf_core
XPOR vdd 0 en enpor por
XHEAD vdd 0 vout nbias enpor enlogic headroom
XLO lo vdd 0 sg13g2_tielo
XHI hi vdd 0 sg13g2_tiehi

* Read the bias current in a unit NMOS copy whose drain follows NBIAS
XTN tnd nbias 0 0 sg13_lv_nmos w=1u l=4u
VTN tnd tnf 0
ETN tnf 0 nbias 0 1

.include cells/azbuf_core.spice
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-14
.option cshunt=1e-15
.option rshunt=1e15

.save v(en) v(vpump) i(vtn)
.tran 0.5u 200u

.control
set num_threads=1
run

* final values over the last 50 us
meas tran ib_fin avg i(vtn) from=150u to=200u
meas tran vp_fin avg v(vpump) from=150u to=200u

* reference time: EN at 95 % of the supply, after its edge or with the supply ramp
let en_95 = 0.95*v(en)[length(time)-1]
meas tran t_ref when v(en)=$&en_95 rise=1

* last exit of each signal from its 5 % band, counted from the reference and never below zero
let ib_err = abs(i(vtn)/ib_fin - 1)
let vp_err = abs(v(vpump)/vp_fin - 1)
meas tran ib_last when ib_err=0.05 cross=last
meas tran vp_last when vp_err=0.05 cross=last
let bias_us = max(0, 1e6*(ib_last - t_ref))
let vpump_us = max(0, 1e6*(vp_last - t_ref))
let startup_us = max(bias_us, vpump_us)
let ib_na = -1e9*ib_fin
echo "bias_us = $&bias_us"
echo "vpump_us = $&vpump_us"
echo "ib_na = $&ib_na"
echo "vpump_v = $&vp_fin"
echo "startup_us = $&startup_us"
rusage time
.endc
.end
