Nulling stage sampled noise
.param vdd=1.2 vin=0.2
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8

* Supplies and bias stand-ins
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ipb pbias 0 100n
XMPB pbias pbias vddb vddb sg13_lv_pmos w=2u l=4u ng=1
Inb vddb nbias 100n
XMNB nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
Vcasp vcasp 0 {vdd-0.5}
Vcasn vcasn 0 0.45
Vref vref 0 dc 0.30 ac 0 pwl(0 0.30 30u 0.30 130u 0.55 330u 0.05 380u 0.30)

* Static phases through kit buffers, phi2 to start with
* HOLD stays high for the small-signal analyses, because its start-up path is what defines VBOOT
* without a clock. In the transient HOLD falls at 1 us and VBOOT holds its charge.
Vp1 p1s 0 dc 0 pwl(0 {vdd})
Vp2 p2s 0 dc {vdd} pwl(0 0)
Ven ens 0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd})
Vsense senses 0 {vdd}
Vhold holds 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.002u 0)
XB1 ph1 p1s vddb 0 sg13g2_buf_1
XB2 ph2 p2s vddb 0 sg13g2_buf_1
XB3 en ens vddb 0 sg13g2_buf_1
XB4 hold holds vddb 0 sg13g2_buf_1
XB5 sense senses vddb 0 sg13g2_buf_1

* Input at the bottom of the range, from the noise reference source
* Without a clock VBOOT sits one diode below VDD, which gives S1 and S3 about their operating Vgs only
* here (0.53 V at ss_cold). At 0.35 V and ss_cold they are nearly off, and their channel noise swamps
* the stage's. In the transient a bench servo moves the input against VCM, so the stage's output stays
* near zero while VREF_AUX steers its own auxiliary pair.
Bsrv vins 0 V = {vin} - (time > 1e-6 ? 0.1 * (v(vcm) - 0.3) : 0)
Vin vin vins dc 0 ac 0
Vout vout 0 {vin}

* NOUT held through a noiseless 1 MOhm, so the stage output is read as a current in phi1
Rnout nout noutq 1meg noisy=0
Vnout noutq 0 dc 0.30 ac 0

XDUT vdd 0 vin vout ph1 ph2 sense hold en nout vcm pbias nbias vcasp vcasn vref null_stage

.control
set num_threads=1
let vddv = @vdd[dc]

* Take figures from outside this deck: alpha_m and C_M of the main loop, and the stage's input-referred
* offset sigma from 40 fixed-seed mismatch runs of the phi2 operating point at tt
set alpha_m = 150
set cm = 2e-12
set sigma_null = 2.0e-3
set tp = 66.6667e-6

* Measure the noise on C_N in phi2, the loop closed through the own auxiliary pair
op
echo "progress: phi2 operating point done"
let vboot_dc = v(xdut.vboot)
echo "vboot_dc_v = $&vboot_dc"
noise v(xdut.vcn) vin dec 20 100 100meg
setplot noise2
let vcn_noise_uv = onoise_total * 1e6
echo "vcn_noise_uv = $&vcn_noise_uv"
set vcn_noise = "$&vcn_noise_uv"
echo "progress: phi2 noise done"

* Find the phi2 loop's bandwidth from VREF_AUX to C_N
alter vref acmag=1
ac dec 20 10 10meg
let gcn = mag(v(xdut.vcn))
meas ac gcn0 find gcn at=10
let g3db = gcn0 / sqrt(2)
meas ac f3db_cn when gcn=g3db fall=1
let tau2_us = 1e6 / (2 * pi * f3db_cn)
echo "tau_phi2_us = $&tau2_us"
set f3 = "$&f3db_cn"
set tau2 = "$&tau2_us"
alter vref acmag=0

* Switch to phi1 with C_N clamped and the output on NOUT
alter vp1 dc=$&vddv
alter vp2 dc=0
alter ven dc=0
op
echo "progress: phi1 operating point done"

* Measure gm_1, NOUT's output admittance and its DC gain
alter vin acmag=1
ac dec 10 10 10meg
let gin = mag(i(vnout))
meas ac gin0 find gin at=10
set gm1 = "$&gin0"
alter vin acmag=0
alter vnout acmag=1
ac lin 1 10 10
let gout = real(-i(vnout) / v(nout))
set gout = "$&gout"
ac lin 1 1e6 1e6
let cp_ff = imag(-i(vnout) / v(nout)) / (2 * pi * 1e6) * 1e15
alter vnout acmag=0
let gm1_us = $gm1 * 1e6
let nout_gain_db = 20 * log10($gm1 / $gout)
echo "gm1_us = $&gm1_us"
echo "cp_ff = $&cp_ff"
echo "nout_gain_db = $&nout_gain_db"

* Estimate the charge that C_p carries from C_N to C_M for 0.1 V between them, and the offset it leaves
let q_share_fc = cp_ff * 0.1
let share_uv = 2 * q_share_fc * 1e-15 / ($gm1 * $tp) * 1e6
echo "q_share_fc = $&q_share_fc"
echo "share_offset_uv = $&share_uv"

* Measure the phi1 input-referred density
noise v(nout) vin lin 1 1e3 1e3
let en_1k_nv = inoise_spectrum * 1e9
echo "en_phi1_1k_nv = $&en_1k_nv"
noise v(nout) vin lin 1 50e3 50e3
let en_50k_nv = inoise_spectrum * 1e9
echo "en_phi1_50k_nv = $&en_50k_nv"
set en50 = "$&en_50k_nv"

* Sweep VREF_AUX slowly against the servo for the own auxiliary pair's slope and correction range
tran 0.2u 380u
echo "progress: range sweep done"
let err = v(vin) - v(vout)
meas tran e_lo find err at=222u
meas tran e_hi find err at=238u
meas tran r_lo find v(vref) at=222u
meas tran r_hi find v(vref) at=238u
meas tran e_max max err from=30u to=380u
meas tran e_min min err from=30u to=380u
* Refuse a slope window in which the pair already clips, because the slope would read too steep
if (e_lo gt 0.5 * e_max) | (e_hi gt 0.5 * e_max) | (e_lo lt 0.5 * e_min) | (e_hi lt 0.5 * e_min)
  echo "error: the error clips inside the slope window, no range figures"
  quit
end
let alpha_n = abs((r_hi - r_lo) / (e_hi - e_lo))
let range_pos_mv = e_max * 1e3
let range_neg_mv = -e_min * 1e3
let gate_pos_mv = range_pos_mv * alpha_n
let gate_neg_mv = range_neg_mv * alpha_n
let need_mv = 6 * $sigma_null * alpha_n * 1e3
echo "alpha_n = $&alpha_n"
echo "aux_range_in_pos_mv = $&range_pos_mv"
echo "aux_range_in_neg_mv = $&range_neg_mv"
echo "aux_range_gate_pos_mv = $&gate_pos_mv"
echo "aux_range_gate_neg_mv = $&gate_neg_mv"
echo "alpha_n_6sigma_mv = $&need_mv"

* Refer the noise sampled onto C_N each period to the stage input
let sampled_uv = $vcn_noise / alpha_n
echo "cn_sampled_uv = $&sampled_uv"
let tph = $tp / 2

* Carry the sampled noise through the main loop to VOUT, per period and over ten periods
* This is an estimate from .noise. ngspice has no periodic noise analysis, so the phi2 loop is taken as
* time-invariant while it is closed and frozen in phi1, consecutive samples being correlated by
* exp(-T/2 / tau2), and the main loop as a first-order integrator with tau_m = alpha_m C_M / gm_1 in phi1.
let taum = $alpha_m * $cm / $gm1
let a = exp(-tph / taum)
let b = exp(-tph / ($tau2 * 1e-6))
let taum_us = taum * 1e6
echo "tau_m_us = $&taum_us"

* Build the VOUT error's response to one innovation of the sampled offset
let nh = 300
let h = vector(nh)
let k = 0
let sa = 0
while k < nh
  let sa = a * sa + b ^ k
  let h[k] = (1 - a) * sa
  let k = k + 1
end

* Sum the variance of one period and of a ten-period mean
let sw2 = (sampled_uv ^ 2) * (1 - b ^ 2)
let vper = 0
let k = 0
while k < nh
  let vper = vper + h[k] ^ 2
  let k = k + 1
end
let vper = sw2 * vper
let vmean = 0
let j = 0
while j < nh + 10
  let acc = 0
  let i = 0
  while i < 10
    if (j - i ge 0) & (j - i lt nh)
      let acc = acc + h[j - i]
    end
    let i = i + 1
  end
  let vmean = vmean + acc ^ 2
  let j = j + 1
end
let vmean = sw2 * vmean / 100
let vout_period_uv = sqrt(vper)
let vout_mean10_sampled_uv = sqrt(vmean)
echo "vout_period_uv = $&vout_period_uv"
echo "vout_mean10_sampled_uv = $&vout_mean10_sampled_uv"

* Add the phi1 white noise that the main loop integrates directly over ten phi1 phases
let mean10_phi1 = $en50 * 1e-3 / sqrt(2 * 10 * tph)
let vout_mean10_uv = sqrt(vout_mean10_sampled_uv ^ 2 + mean10_phi1 ^ 2)
echo "vout_mean10_phi1_uv = $&mean10_phi1"
echo "vout_mean10_uv = $&vout_mean10_uv"
.endc

.end
