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

.control
set num_threads=1

* Measure the input noise
* Run it before the save list, which would drop the noise vectors.
noise v(outa) vina lin 3 49e3 51e3
setplot noise1
let en50 = inoise_spectrum[1]
let en_50k_nv = 1e9*en50
echo "en_50k_nv = $&en_50k_nv"

save v(outa) v(inpa) v(outb) v(innb) v(x1a) v(x2a) i(vdda) i(vpumpa) i(vsense) i(vina)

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
.endc

.end
