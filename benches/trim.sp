azbuf trim range and auxiliary correction range
.param vin=0.35 vpump={2*vdd-0.4} swing=0.15

* Supplies, with the pump replaced by its loaded level
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VPUMP vpump 0 {vpump}
VIN inp 0 {vin}

* Bias block enabled through a kit cell
VHI hi 0 {vdd}
VLO lo 0 0
XENDRV en hi vbench 0 sg13g2_buf_1
XBIAS vdd 0 en pbias nbias vcasp vcasn vref_aux bias

* Code levels through kit cells
XDHI dhi hi vbench 0 sg13g2_buf_1
XDLO dlo lo vbench 0 sg13g2_buf_1

* Hold-node levels for the auxiliary pair, centred on VREF_AUX
EAUXH auxh_src 0 vref_aux 0 1
VAUXH auxh auxh_src {swing}
VAUXL auxh_src auxl {swing}

* Code 0, 32 and 63 at unity gain, auxiliary pair balanced
XA0 vdd vpump 0 inp out0 vref_aux vref_aux x1c0 x2c0 out0 pbias nbias main_amp
XD0 vdd 0 dlo dlo dlo dlo dlo dlo pbias x2c0 x1c0 trim_dac
XA32 vdd vpump 0 inp out32 vref_aux vref_aux x1c32 x2c32 out32 pbias nbias main_amp
XD32 vdd 0 dlo dlo dlo dlo dlo dhi pbias x2c32 x1c32 trim_dac
XA63 vdd vpump 0 inp out63 vref_aux vref_aux x1c63 x2c63 out63 pbias nbias main_amp
XD63 vdd 0 dhi dhi dhi dhi dhi dhi pbias x2c63 x1c63 trim_dac

* Code 32 with the hold node at either end of its swing
XAH vdd vpump 0 inp outh auxh vref_aux x1ch x2ch outh pbias nbias main_amp
XDH vdd 0 dlo dlo dlo dlo dlo dhi pbias x2ch x1ch trim_dac
XAL vdd vpump 0 inp outl auxl vref_aux x1cl x2cl outl pbias nbias main_amp
XDL vdd 0 dlo dlo dlo dlo dlo dhi pbias x2cl x1cl trim_dac

.option method=gear reltol=1e-5

.control
set num_threads=1
op

* Shifts of VOUT against code 32
let trim_low_mv = 1e3*(v(out0)-v(out32))
let trim_high_mv = 1e3*(v(out63)-v(out32))
let aux_low_mv = 1e3*(v(outl)-v(out32))
let aux_high_mv = 1e3*(v(outh)-v(out32))
let vref_aux_v = v(vref_aux)
let offset_mv = 1e3*(v(out32)-v(inp))
echo "trim_low_mv = $&trim_low_mv"
echo "trim_high_mv = $&trim_high_mv"
echo "aux_low_mv = $&aux_low_mv"
echo "aux_high_mv = $&aux_high_mv"
echo "vref_aux_v = $&vref_aux_v"
echo "offset_mv = $&offset_mv"

* Drift of the trim from 0 C to 70 C against the auxiliary range at 70 C
option temp=0
op
let cold_low = v(out0)-v(out32)
let cold_high = v(out63)-v(out32)
* Carry the cold shifts as variables, because vectors stay behind in the old plot
set cold_low = "$&cold_low"
set cold_high = "$&cold_high"
option temp=70
op
let drift_low_mv = 1e3*(v(out0)-v(out32)-($cold_low))
let drift_high_mv = 1e3*(v(out63)-v(out32)-($cold_high))
let hot_step_mv = 1e3*(v(out63)-v(out0))/63
let hot_aux_low_mv = 1e3*(v(outl)-v(out32))
let hot_aux_high_mv = 1e3*(v(outh)-v(out32))
echo "drift_low_mv = $&drift_low_mv"
echo "drift_high_mv = $&drift_high_mv"
echo "hot_step_mv = $&hot_step_mv"
echo "hot_aux_low_mv = $&hot_aux_low_mv"
echo "hot_aux_high_mv = $&hot_aux_high_mv"
.endc
.end
