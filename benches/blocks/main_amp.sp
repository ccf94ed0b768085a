azbuf main_amp block testbench

.param vin=0.35
.param vref_aux=0.30
.option method=gear reltol=1e-4

* Power each amplifier on its own sources
vdda vdda 0 {vdd}
vpumpa vpumpa 0 {2*vdd-0.3}
vddb vddb 0 {vdd}
vpumpb vpumpb 0 {2*vdd-0.3}
vddbias vddbias 0 {vdd}
vss vss 0 0

* Stand in for the bias block
* The 100 nA is a PTAT voltage over a kit rhigh, as in the beta multiplier, so the corners see its spread.
bptat ptat 0 v={0.1*(temper+273.15)/300.15}
xrptat ptat rsense 0 rhigh w=0.5u l=309u
vsense rsense 0 0
fnbias vddbias nbias vsense 1
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=4u
fpbias pbias 0 vsense 1
xpbias pbias pbias vddbias vddbias sg13_lv_pmos w=2u l=4u

* Hold both aux gates at VREF_AUX
vauxp auxp_src 0 {vref_aux}
raup auxp_src auxp 300k
vauxn auxn_src 0 {vref_aux}
raun auxn_src auxn 300k

* Close the loop at unity gain
vina inpa 0 dc {vin} ac 1
xa vdda vpumpa vss inpa outa auxp auxn x1a x2a outa pbias nbias main_amp
cla outa 0 20p

* Break a second copy at INN for the loop gain
vinb inpb 0 {vin}
xb vddb vpumpb vss inpb innb auxp auxn x1b x2b outb pbias nbias main_amp
clb outb 0 20p
lbreak outb innb 1e9
cinject innb inject 1
vinject inject 0 dc 0 ac 1

* Buffer a third copy with a cancelled input offset, for the VPUMP rejection
* The copy has its own supplies and bias, so that VPUMP's AC source reaches nothing else.
* A 5 mV source in series with INP stands in for the pair's mismatch, and two current sources
* split 63 DAC units of 5 nA between X1 and X2 as the trim DAC does. The control block sets
* the split so that VOUT sits on VIN.
vddc vddc 0 {vdd}
vpumpc vpumpc 0 dc {2*vdd-0.3} ac 0
bptatc ptatc 0 v={0.1*(temper+273.15)/300.15}
xrptatc ptatc rsensec 0 rhigh w=0.5u l=309u
vsensec rsensec 0 0
fnbiasc vddc nbiasc vsensec 1
xnbiasc nbiasc nbiasc vss vss sg13_lv_nmos w=1u l=4u
fpbiasc pbiasc 0 vsensec 1
xpbiasc pbiasc pbiasc vddc vddc sg13_lv_pmos w=2u l=4u
vinc inc 0 {vin}
voffset inpc inc 5m
xc vddc vpumpc vss inpc outc auxp auxn x1c x2c outc pbiasc nbiasc main_amp
clc outc 0 20p
idacx1 vddc x1c 157.5n
idacx2 vddc x2c 157.5n

* Reach the tail node of the third copy by its flattened name, for the known-answer check
* Both elements are idle until the control block sets them.
rdegrade vpumpc xc.tail 1e15
iprobe vpumpc xc.tail 0

.control
set num_threads=1

* Measure the input noise
* Run it before the save list, which would drop the noise vectors.
noise v(outa) vina lin 3 49e3 51e3
setplot noise1
let en50 = inoise_spectrum[1]
let en_50k_nv = 1e9*en50
echo "en_50k_nv = $&en_50k_nv"

save v(outa) v(inpa) v(outb) v(innb) v(x1a) v(x2a) i(vdda) i(vpumpa) i(vsense) i(vina) v(outc) v(inc) v(vpumpc)

* Find the offset and the operating point
op
let offset_uv = 1e6*(v(outa)-v(inpa))
let ibias_na = 1e9*vsense#branch
let iin_pa = 1e12*vina#branch
let x1_mv = 1e3*v(x1a)
let x2_mv = 1e3*v(x2a)
echo "offset_uv = $&offset_uv"
echo "ibias_na = $&ibias_na"
echo "iin_pa = $&iin_pa"
echo "x1_mv = $&x1_mv"
echo "x2_mv = $&x2_mv"

* Sweep the loop gain
ac dec 40 1 100meg
let loopgain = -v(outb)/v(innb)
let lgdb = db(loopgain)
let lgph = 180/pi*cph(loopgain)
meas ac ugf_hz when lgdb=0
meas ac ph_ugf find lgph at=ugf_hz
let pm_deg = 180 + ph_ugf
let gbw_khz = ugf_hz/1e3
let dc_gain_db = lgdb[0]
echo "pm_deg = $&pm_deg"
echo "gbw_khz = $&gbw_khz"
echo "dc_gain_db = $&dc_gain_db"

* Move AUXP by the hold swing of 0.15 V each way
dc vauxp 0.15 0.45 0.15
let aux_down_mv = 1e3*(v(outa)[0]-v(outa)[1])
let aux_up_mv = 1e3*(v(outa)[2]-v(outa)[1])
let aux_range_mv = min(abs(aux_down_mv), abs(aux_up_mv))
echo "aux_down_mv = $&aux_down_mv"
echo "aux_up_mv = $&aux_up_mv"
echo "aux_range_mv = $&aux_range_mv"

* Average the supply currents
tran 0.5u 100u
meas tran idd_avg avg i(vdda) from=50u to=100u
meas tran ipump_avg avg i(vpumpa) from=50u to=100u
let idd_ua = -1e6*idd_avg
let ipump_ua = -1e6*ipump_avg
let itotal_ua = idd_ua + ipump_ua
echo "idd_ua = $&idd_ua"
echo "ipump_ua = $&ipump_ua"
echo "itotal_ua = $&itotal_ua"

* Find the DAC split that cancels the offset
* VOUT is linear in the split over a few hundred nA, so two trial points and one step suffice.
* Figures are carried between analyses in variables, because each analysis opens a new plot.
op
let error_even = v(outc) - v(inc)
set error_even = "$&error_even"
alter idacx1 = 132.5e-9
alter idacx2 = 182.5e-9
op
let split = -50e-9*$error_even/(v(outc) - v(inc) - $error_even)
let ix1 = 157.5e-9 - 0.5*split
let ix2 = 157.5e-9 + 0.5*split
set split = "$&split"
set ix1 = "$&ix1"
set ix2 = "$&ix2"
alter idacx1 = $ix1
alter idacx2 = $ix2
op
let split_na = 1e9*$split
let cancelled_uv = 1e6*(v(outc) - v(inc))
echo "split_na = $&split_na"
echo "cancelled_uv = $&cancelled_uv"

* Drive VPUMP alone with a small signal
alter vina acmag = 0
alter vinject acmag = 0
alter vpumpc acmag = 1
ac dec 10 1 100k
meas ac vpump_ac_dc find vm(outc) at=1
meas ac vpump_ac_50k find vm(outc) at=50e3
meas ac vpump_re find vr(outc) at=1
meas ac vpump_im find vi(outc) at=1
set vpump_re = "$&vpump_re"
set vpump_im = "$&vpump_im"
let vpump_dc_uv_v = 1e6*vpump_ac_dc
let vpump_50k_uv_v = 1e6*vpump_ac_50k
echo "vpump_dc_uv_v = $&vpump_dc_uv_v"
echo "vpump_50k_uv_v = $&vpump_50k_uv_v"

* Check the reading on a degraded tail of known answer
* 10 MOhm from VPUMP to the tail adds 100 nA/V of tail current, which must move VOUT by 100 nA/V
* times the output's sensitivity to the tail current. That sensitivity comes from two operating
* points 100 nA apart, which move VOUT by a few hundred uV, far above the solver's tolerance.
alter rdegrade = 10e6
alter iprobe dc = -50e-9
op
set vout_minus = "$&v(outc)"
alter iprobe dc = 50e-9
op
let known_expected_uv_v = 1e6*abs(v(outc) - $vout_minus)
set known_expected_uv_v = "$&known_expected_uv_v"
alter iprobe dc = 0
ac dec 10 1 100k
meas ac degraded_re find vr(outc) at=1
meas ac degraded_im find vi(outc) at=1
let known_added_uv_v = 1e6*sqrt((degraded_re - $vpump_re)^2 + (degraded_im - $vpump_im)^2)
echo "known_added_uv_v = $&known_added_uv_v"
echo "known_expected_uv_v = $known_expected_uv_v"
alter rdegrade = 1e15

* Repeat without the offset and its cancellation
alter voffset dc = 0
alter idacx1 = 157.5e-9
alter idacx2 = 157.5e-9
ac dec 10 1 100k
meas ac bare_ac_dc find vm(outc) at=1
meas ac bare_ac_50k find vm(outc) at=50e3
let bare_dc_uv_v = 1e6*bare_ac_dc
let bare_50k_uv_v = 1e6*bare_ac_50k
echo "bare_dc_uv_v = $&bare_dc_uv_v"
echo "bare_50k_uv_v = $&bare_50k_uv_v"
.endc

.end
