Nulling stage testbench

.param vdd=1.2
.param per=66.6667u half=33.3333u gap=0.2u
.param vhold=0.35 chold=10p
* Use reltol 1e-4, because 1e-5 stops the operating point. Without the small chgtol the droop of the
* hold capacitor and the integrated input current disagree in sign.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-20

* Supplies, the block on its own source
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* Bias stand-ins
Ipb pbias 0 100n
XMPB pbias pbias vddb vddb sg13_lv_pmos w=2u l=4u ng=1
Inb vddb nbias 100n
XMNB nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
Vcasp vcasp 0 {vdd-0.5}
Vcasn vcasn 0 0.45
Vref vrefs 0 0.30
Rref vrefs vref 300k

* Phases from ideal pulses through buffers, phi2 first
Vp2 p2s 0 pulse(0 {vdd} 0.1u 2n 2n {half-gap} {per})
Vp1 p1s 0 pulse(0 {vdd} {half+0.1u} 2n 2n {half-gap} {per})
XB1 ph1 p1s vddb 0 sg13g2_buf_1
XB2 ph2 p2s vddb 0 sg13g2_buf_1

* Logic: EN rises at 1 us, SENSE at the start of the second phi2, HOLD falls at the start of the fourth phi2
Ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
Vsense senses 0 pwl(0 0 {per+1u} 0 {per+1.002u} {vdd})
Vhold holds 0 pwl(0 {vdd} {3*per+0.3u} {vdd} {3*per+0.302u} 0)
XB3 en ens vddb 0 sg13g2_buf_1
XB4 hold holds vddb 0 sg13g2_buf_1
XB5 sense senses vddb 0 sg13g2_buf_1

* Hold capacitor, charged to vhold and released before the first edge
Vchg vchg 0 {vhold}
Vsw swc 0 pwl(0 1 50n 1 60n 0)
Sch vchg vcap swc 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1k roff=1e16
Chold vcap 0 {chold}
Viin vcap vin 0

* VOUT source: HOLD trials with VIN - VOUT at +1 mV and -1 mV, open loop at -0.15 mV, then zero error, then +20 mV for the current limit
Vvo vos 0 pwl(0 {vhold-1m} {2*per+5u} {vhold-1m} {2*per+6u} {vhold+1m} {3*per+5u} {vhold+1m} {3*per+6u} {vhold+0.15m}
+ {5*per+5u} {vhold+0.15m} {5*per+6u} {vhold} {8*per+5u} {vhold} {8*per+6u} {vhold-20m})
Rvo vos vout 10k
Cload vout 0 20p

* Device under test
XDUT vdd 0 vin vout ph1 ph2 sense hold en nout vcm pbias nbias vcasp vcasn vref null_stage
Cnout nout 0 5f

.control
set num_threads=1
save v(vin) v(vout) v(vcm) v(nout) v(vref) v(xdut.vcn) v(vcap) vdd#branch viin#branch
tran 20n 572u
echo "progress: transient done"
let tp = 66.6667e-6

* HOLD trials, +1 mV in period 1 and -1 mV in period 2
meas tran nout_p find v(nout) at=133.1e-6
meas tran nout_m find v(nout) at=199.8e-6
meas tran vref_end find v(vref) at=199.8e-6
meas tran t_up when v(nout)=0.5 rise=1 td=100.0e-6
meas tran t_down when v(nout)=0.1 fall=1 td=166.7e-6
let dec_pos = nout_p gt (vref_end + 0.1)
let dec_neg = nout_m lt (vref_end - 0.1)
let up_us = (t_up - 100.1e-6) * 1e6
let down_us = (t_down - 166.77e-6) * 1e6
echo "nout_pos_v = $&nout_p"
echo "nout_neg_v = $&nout_m"
echo "hold_trial_pos = $&dec_pos"
echo "hold_trial_neg = $&dec_neg"
echo "nout_rise_us = $&up_us"
echo "nout_fall_us = $&down_us"

* VCM slope in the first open-loop phi1 (period 3)
let verr = v(vin) - v(vout)
meas tran vcm_a find v(vcm) at=236.0e-6
meas tran vcm_b find v(vcm) at=261.0e-6
meas tran err_avg avg verr from=236.0e-6 to=261.0e-6
let slope = (vcm_b - vcm_a) / 25e-6
let gm1_us = 2.0e-12 * slope / err_avg * 1e6
let slope_mv_us = slope * 1e-3
let err_uv = err_avg * 1e6
echo "vin_minus_vout_uv = $&err_uv"
echo "vcm_slope_mv_per_us = $&slope_mv_us"
echo "gm1_us = $&gm1_us"

* Self-null of C_N at the end of phi2
meas tran vcn0 find v(xdut.vcn) at=33.2e-6
meas tran vcn4 find v(xdut.vcn) at=366.5e-6
meas tran vcn5 find v(xdut.vcn) at=433.2e-6
let vcn0_mv = vcn0 * 1e3
let vcn5_mv = vcn5 * 1e3
let dvcn_uv = (vcn5 - vcn4) * 1e6
echo "vcn_first_mv = $&vcn0_mv"
echo "vcn_mv = $&vcn5_mv"
echo "vcn_step_last_uv = $&dvcn_uv"
meas tran vcn_on find v(xdut.vcn) at=433.1e-6
meas tran vcn_off find v(xdut.vcn) at=434.5e-6
let kick_uv = (vcn_off - vcn_on) * 1e6
echo "vcn_kick_uv = $&kick_uv"

* Charge into VIN per period, at -0.15 mV in period 4 and at zero error over periods 5 to 7
meas tran vcap4 find v(vcap) at=266.667e-6
meas tran vcap5 find v(vcap) at=333.333e-6
meas tran vcap8 find v(vcap) at=533.333e-6
meas tran qmeter integ viin#branch from=333.333e-6 to=533.333e-6
meas tran err4 avg verr from=266.667e-6 to=333.333e-6
let qerr_ac = (vcap4 - vcap5) * 10e-12 * 1e18
let qin_ac = (vcap5 - vcap8) * 10e-12 / 3 * 1e18
let qmeter_ac = qmeter / 3 * 1e18
let iin_pa = qin_ac * 1e-18 / tp * 1e12
let cin_ff = (qerr_ac - qin_ac) / err4 * 1e-3
echo "qin_error_aC = $&qerr_ac"
echo "qin_aC = $&qin_ac"
echo "qin_meter_aC = $&qmeter_ac"
echo "iin_pa = $&iin_pa"
echo "cin_ff = $&cin_ff"

* V_CN - V_CM at the end of the last phi1 before the current-limit test
meas tran vcm7 find v(vcm) at=533.1e-6
meas tran vcn7 find v(xdut.vcn) at=533.1e-6
let dcnm_mv = (vcn7 - vcm7) * 1e3
echo "vcn_minus_vcm_mv = $&dcnm_mv"

* Output current limit with a 20 mV error
meas tran vcm_l1 find v(vcm) at=567.9e-6
meas tran vcm_l2 find v(vcm) at=569.9e-6
let ilim_na = 2.0e-12 * (vcm_l2 - vcm_l1) / 2e-6 * 1e9
echo "ilim_na = $&ilim_na"

* Supply current over period 5
meas tran idd avg vdd#branch from=333.334e-6 to=400.0e-6
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
