Input headroom detector on a slow supply ramp
.param vin=0.5
.option method=gear reltol=1e-4
.csparam vddc={vdd}

* supply ramp up to 1.3 V and back to 0.7 V, with EN tied to it
VDD vdd 0 pwl(0 0 50u 0.85 1.05m 1.3 2.05m 0.7)
VIN vin 0 {vin}

* bias, power-on reset and detector
Xbias vdd 0 vdd pbias nbias vcasp vcasn vref_aux bias
Xpor vdd 0 vdd enpor por
Xdut vdd 0 vin nbias enpor enlogic headroom
Xload enlogicb enlogic vdd 0 sg13g2_inv_1

* nulling stage held static for its tail voltage
VPH1 ph1 0 0
XPH2 ph2 vdd vdd 0 sg13g2_buf_1
VSEN sense 0 0
XHOLD hold vdd vdd 0 sg13g2_buf_1
Xnull vdd 0 vin vin ph1 ph2 sense hold vdd nout vcm pbias nbias vcasp vcasn vref_aux null_stage

.save v(vdd) v(enpor) v(enlogic) v(xnull.tailp) v(xdut.hs) v(xdut.c)
.tran 0.1u 2.05m 0 1u

.control
set num_threads=1
echo "progress: transient to 2.05 ms"
run

* Preset every measure, because a failed measure keeps its old value
let t_up = -1
let t_down = -1
let half = 0.5*v(vdd)
let margin_on = v(enlogic) - half
meas tran t_up when margin_on=0 rise=1 td=60u
meas tran t_down when margin_on=0 fall=1 td=1.05m
let tail_vsd = v(vdd) - v(xnull.tailp)
if t_up > 0
  meas tran vdd_up find v(vdd) at=$&t_up
  meas tran vsd_up find tail_vsd at=$&t_up
  let on_vdd_v = vdd_up
  let on_tail_vsd_mv = 1e3*vsd_up
  echo "on_vdd_v = $&on_vdd_v"
  echo "on_tail_vsd_mv = $&on_tail_vsd_mv"
end
if t_down > 0
  meas tran vdd_down find v(vdd) at=$&t_down
  meas tran vsd_down find tail_vsd at=$&t_down
  let off_vdd_v = vdd_down
  let off_tail_vsd_mv = 1e3*vsd_down
  echo "off_tail_vsd_mv = $&off_tail_vsd_mv"
  echo "off_vdd_v = $&off_vdd_v"
end
.endc
.end
