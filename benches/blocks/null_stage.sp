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

* Logic: EN rises at 1 us, SENSE in the phi2 of period 1, HOLD falls at the start of period 8
Ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
Vsense senses 0 pwl(0 0 {per+1u} 0 {per+1.002u} {vdd})
Vhold holds 0 pwl(0 {vdd} {8*per+0.3u} {vdd} {8*per+0.302u} 0)
XB3 en ens vddb 0 sg13g2_buf_1
XB4 hold holds vddb 0 sg13g2_buf_1
XB5 sense senses vddb 0 sg13g2_buf_1

* Strobe from the end of each trial's phi1 to the start of the next, as the sequencer gives it
Vstb stbs 0 pulse(0 {vdd} {2*per-0.15u} 2n 2n {half+0.1u} {per} 7)
XB6 strobe stbs vddb 0 sg13g2_buf_1

* Hold capacitor, charged to vhold and released before the first edge
Vchg vchg 0 {vhold}
Vsw swc 0 pwl(0 1 50n 1 60n 0)
Sch vchg vcap swc 0 swhold
.model swhold sw vt=0.5 vh=0 ron=1k roff=1e16
Chold vcap 0 {chold}
Viin vcap vin 0

* VOUT follows the hold capacitor, less the wanted error from 5 us into each period
* Trials in periods 1 to 7: +1 mV, -0.1 mV, -1 mV, +0.1 mV, +0.1 mV, -0.1 mV, -0.1 mV.
* Then -0.15 mV open loop in periods 8 and 9, zero error in 10 to 12, +20 mV in 13 for the current limit.
Evo vof 0 vcap 0 1
Verr vof vos pwl(0 1m {2*per+5u} 1m {2*per+6u} -0.1m
+ {3*per+5u} -0.1m {3*per+6u} -1m {4*per+5u} -1m {4*per+6u} 0.1m
+ {6*per+5u} 0.1m {6*per+6u} -0.1m {8*per+5u} -0.1m {8*per+6u} -0.15m
+ {10*per+5u} -0.15m {10*per+6u} 0 {13*per+5u} 0 {13*per+6u} 20m)
Rvo vos vout 10k
Cload vout 0 20p
Vqo vout voutd 0

* Device under test and the comparator that loads NOUT
XDUT vdd 0 vin voutd ph1 ph2 sense hold en nout vcm pbias nbias vcasp vcasn vref null_stage
XCMP vdd 0 strobe nout vref cmpout comparator

.control
set num_threads=1
save v(vin) v(vout) v(vcm) v(nout) v(vref) v(cmpout) v(xdut.vcn) v(xdut.vboot) v(xdut.g1) v(xdut.vloc) v(vcap)
+ vdd#branch viin#branch vqo#branch
tran 20n 905u
echo "progress: transient done"
let tp = 66.6667e-6
let vddv = @vdd[dc]
let verr = v(vin) - v(vout)

* Check each trial: error and NOUT at the strobe, NOUT after the reset, and the latched decision
* The comparator's OUT is high when NOUT lies above VREF_AUX.
let k = 1
let bad = 0
while k < 8
  let tstb = (k + 1) * tp - 0.2e-6
  let tres = k * tp + 33.42e-6
  let tread = (k + 1) * tp + 20e-6
  meas tran err_k find verr at=$&tstb
  meas tran nout_k find v(nout) at=$&tstb
  meas tran ref_k find v(vref) at=$&tstb
  meas tran start_k find v(nout) at=$&tres
  meas tran ref0_k find v(vref) at=$&tres
  meas tran out_k find v(cmpout) at=$&tread
  let err_uv = err_k * 1e6
  let nout_mv = (nout_k - ref_k) * 1e3
  let start_mv = (start_k - ref0_k) * 1e3
  let dec = out_k gt (vddv / 2)
  let want = err_k gt 0
  let ok = dec eq want
  if ok eq 0
    let bad = bad + 1
  end
  echo "trial $&k: error $&err_uv uV, NOUT - VREF_AUX $&start_mv mV after reset and $&nout_mv mV at the strobe, decision $&dec"
  let k = k + 1
end
echo "trial_errors = $&bad"

* Find NOUT's largest distance from VREF_AUX at the start of a trial's phi1
let worst = 0
let k = 1
while k < 8
  let tres = k * tp + 33.42e-6
  meas tran s_k find v(nout) at=$&tres
  meas tran r_k find v(vref) at=$&tres
  let d = abs(s_k - r_k) * 1e3
  if d gt worst
    let worst = d
  end
  let k = k + 1
end
echo "nout_reset_mv = $&worst"

* VCM slope in the first open-loop phi1 (period 8)
meas tran vcm_a find v(vcm) at=569.4e-6
meas tran vcm_b find v(vcm) at=594.4e-6
meas tran err_avg avg verr from=569.4e-6 to=594.4e-6
let slope = (vcm_b - vcm_a) / 25e-6
let gm1_us = 2.0e-12 * slope / err_avg * 1e6
let slope_mv_us = slope * 1e-3
let err_uv = err_avg * 1e6
echo "vin_minus_vout_uv = $&err_uv"
echo "vcm_slope_mv_per_us = $&slope_mv_us"
echo "gm1_us = $&gm1_us"

* Self-null of C_N at the end of phi2
meas tran vcn0 find v(xdut.vcn) at=33.2e-6
meas tran vcn_prev find v(xdut.vcn) at=633.2e-6
meas tran vcn_last find v(xdut.vcn) at=699.9e-6
let vcn0_mv = vcn0 * 1e3
let vcn_mv = vcn_last * 1e3
let dvcn_uv = (vcn_last - vcn_prev) * 1e6
echo "vcn_first_mv = $&vcn0_mv"
echo "vcn_mv = $&vcn_mv"
echo "vcn_step_last_uv = $&dvcn_uv"
meas tran vcn_on find v(xdut.vcn) at=699.9e-6
meas tran vcn_off find v(xdut.vcn) at=701.3e-6
let kick_uv = (vcn_off - vcn_on) * 1e6
echo "vcn_kick_uv = $&kick_uv"

* Charge into VIN per period, at -0.15 mV in period 9 and at zero error over periods 10 to 12
meas tran vcap9 find v(vcap) at=600.0e-6
meas tran vcap10 find v(vcap) at=666.667e-6
meas tran vcap13 find v(vcap) at=866.667e-6
meas tran qmeter integ viin#branch from=666.667e-6 to=866.667e-6
meas tran err9 avg verr from=600.0e-6 to=666.667e-6
let qerr_ac = (vcap9 - vcap10) * 10e-12 * 1e18
let qin_ac = (vcap10 - vcap13) * 10e-12 / 3 * 1e18
let qmeter_ac = qmeter / 3 * 1e18
let iin_pa = qin_ac * 1e-18 / tp * 1e12
let iin_mag_pa = abs(iin_pa)
let cin_ff = (qerr_ac - qin_ac) / err9 * 1e-3
echo "qin_error_aC = $&qerr_ac"
echo "qin_aC = $&qin_ac"
echo "qin_meter_aC = $&qmeter_ac"
echo "iin_pa = $&iin_pa"
echo "iin_mag_pa = $&iin_mag_pa"
echo "cin_ff = $&cin_ff"

* Average VBOOT over period 11, and S1's gate-source voltage late in its phi1
meas tran vboot_avg avg v(xdut.vboot) from=733.333e-6 to=800.0e-6
meas tran vout_avg avg v(vout) from=733.333e-6 to=800.0e-6
meas tran vloc_avg avg v(xdut.vloc) from=733.333e-6 to=800.0e-6
let vgs1 = v(xdut.g1) - v(vin)
meas tran vgs_s1 avg vgs1 from=790.0e-6 to=799.5e-6
meas tran vgs_s1_max max vgs1 from=766.7e-6 to=800.0e-6
let vboot_over_mv = (vboot_avg - vout_avg) * 1e3
let vloc_drop_mv = (vout_avg - vloc_avg) * 1e3
echo "vboot_v = $&vboot_avg"
echo "vboot_minus_vout_mv = $&vboot_over_mv"
echo "vloc_drop_mv = $&vloc_drop_mv"
echo "s1_vgs_v = $&vgs_s1"
echo "s1_vgs_max_v = $&vgs_s1_max"

* Integrate the charge the stage takes from VOUT in the 1.3 us after each phase edge of period 11, and over the period
meas tran q_ph1 integ vqo#branch from=766.7e-6 to=768.0e-6
meas tran q_ph2 integ vqo#branch from=733.3e-6 to=734.6e-6
meas tran q_per integ vqo#branch from=733.333e-6 to=800.0e-6
let qph1_fc = abs(q_ph1) * 1e15
let qph2_fc = abs(q_ph2) * 1e15
let qper_fc = abs(q_per) * 1e15
echo "vout_q_ph1_edge_fc = $&qph1_fc"
echo "vout_q_ph2_edge_fc = $&qph2_fc"
echo "vout_q_period_fc = $&qper_fc"

* V_CN - V_CM at the end of the last phi1 before the current-limit test
meas tran vcm12 find v(vcm) at=866.4e-6
meas tran vcn12 find v(xdut.vcn) at=866.4e-6
let dcnm_mv = (vcn12 - vcm12) * 1e3
echo "vcn_minus_vcm_mv = $&dcnm_mv"

* Output current limit with a 20 mV error
meas tran vcm_l1 find v(vcm) at=901.2e-6
meas tran vcm_l2 find v(vcm) at=903.2e-6
let ilim_na = 2.0e-12 * (vcm_l2 - vcm_l1) / 2e-6 * 1e9
echo "ilim_na = $&ilim_na"

* Supply current over period 11
meas tran idd avg vdd#branch from=733.334e-6 to=800.0e-6
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
