azbuf trim_dac block testbench

.param vin=0.35
.param vref_aux=0.30
.option method=gear reltol=1e-4

* Power the amplifiers, and the code-32 DAC on its own source
vdd vdd 0 {vdd}
vpump vpump 0 {2*vdd-0.3}
vdddac vdddac 0 {vdd}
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

* Hold the aux gates and the input
vauxp auxp_src 0 {vref_aux}
raup auxp_src auxp 300k
vauxn auxn_src 0 {vref_aux}
raun auxn_src auxn 300k
vin inp 0 {vin}

* Drive the code levels from standard cells
xhigh dhi vdd vdd vss sg13g2_buf_1
xlow dlo vss vdd vss sg13g2_buf_1

* Set code 0, IOUTP on X2
xa0 vdd vpump vss inp out0 auxp auxn x1c0 x2c0 out0 pbias nbias main_amp
xd0 vdd vss dlo dlo dlo dlo dlo dlo pbias x2c0 x1c0 trim_dac
cl0 out0 0 20p

* Set code 32
xa32 vdd vpump vss inp out32 auxp auxn x1c32 x2c32 out32 pbias nbias main_amp
xd32 vdddac vss dlo dlo dlo dlo dlo dhi pbias x2c32 x1c32 trim_dac
cl32 out32 0 20p

* Set code 33
xa33 vdd vpump vss inp out33 auxp auxn x1c33 x2c33 out33 pbias nbias main_amp
xd33 vdd vss dhi dlo dlo dlo dlo dhi pbias x2c33 x1c33 trim_dac
cl33 out33 0 20p

* Set code 63
xa63 vdd vpump vss inp out63 auxp auxn x1c63 x2c63 out63 pbias nbias main_amp
xd63 vdd vss dhi dhi dhi dhi dhi dhi pbias x2c63 x1c63 trim_dac
cl63 out63 0 20p

.control
set num_threads=1
save v(out0) v(out32) v(out33) v(out63) v(inp) i(vdddac)

* Compare the outputs at unity gain
op
let offset32_uv = 1e6*(v(out32)-v(inp))
let trim_low_mv = 1e3*(v(out0)-v(out32))
let trim_high_mv = 1e3*(v(out63)-v(out32))
let range_mv = min(abs(trim_low_mv), abs(trim_high_mv))
let step_uv = 1e6*(v(out63)-v(out0))/63
let step_mid_uv = 1e6*(v(out33)-v(out32))
echo "offset32_uv = $&offset32_uv"
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "range_mv = $&range_mv"
echo "step_uv = $&step_uv"
echo "step_mid_uv = $&step_mid_uv"

* Average the DAC supply current
tran 0.5u 100u
meas tran idac_avg avg i(vdddac) from=50u to=100u
let idac_ua = -1e6*idac_avg
echo "idac_ua = $&idac_ua"
.endc

.end
