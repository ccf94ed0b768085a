Power-on reset on fast and slow supply ramps and with EN toggled
.option method=gear reltol=1e-4
.csparam vddc={vdd}

* steady supply, EN through 1 kOhm, and a separate supply for the bench's own cells
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
VEN enin 0 pwl(0 0 200u 0 200.001u {vdd} 400u {vdd} 400.001u 0 600u 0 600.001u {vdd})
REN enin en 1k
Xdut vdd 0 en enlogic por
Xload enlogicb enlogic vddt 0 sg13g2_inv_1

* 10 us ramp with EN tied to the supply
VFAST vfast 0 pwl(0 0 10u {vdd})
Xfast vfast 0 vfast enfast por
Xloadf enfastb enfast vfast 0 sg13g2_inv_1

* 1 ms ramp up with EN tied to the supply, then 1 ms ramp down
VSLOW vslow 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
Xslow vslow 0 vslow enslow por
Xloads enslowb enslow vslow 0 sg13g2_inv_1

.save v(vdd) v(en) v(enin) v(enlogic) i(vdd)
.save v(vfast) v(enfast) v(xfast.good) v(xfast.t)
.save v(vslow) v(enslow) v(xslow.good) v(xslow.t)
.tran 10n 2.2m 0 0.5u

.control
set num_threads=1
echo "progress: transient from 0 to 2.2 ms"
run
let tend = time[length(time)-1]
if tend < 2.1999e-3
  echo "por run stopped early at $&tend s, no figures"
  quit
end
echo "progress: transient done"

* Preset every measure, because a failed measure keeps its old value.
let failed = 0
let live_fast = -1
let trip_fast = -1
let rise_fast = -1
let early_fast = -1
let live_slow = -1
let trip_slow = -1
let rise_slow = -1
let early_slow = -1
let fall_slow = -1
let trip_v = -1
let low_until_v = -1
let fall_v = -1
let en_rise = -1
let en_fall = -1
let out_rise = -1
let out_fall = -1
let idd_on = 1
let idd_off = 1
let half = 0.5*vddc

* Time the fast ramp. The low check starts at 0.3 V, because below that the kit
* cells have no defined output and a 10 us ramp couples ENLOGIC to half the supply.
meas tran live_fast when v(vfast)=0.3 rise=1
meas tran trip_fast when v(xfast.good)=$&half rise=1
meas tran rise_fast when v(enfast)=$&half rise=1
let margin_fast = v(enfast) - 0.25*v(vfast)
meas tran early_fast when margin_fast=0 rise=1 td=$&live_fast

* time the slow ramp up and down
meas tran live_slow when v(vslow)=0.3 rise=1
meas tran trip_slow when v(xslow.good)=$&half rise=1
meas tran rise_slow when v(enslow)=$&half rise=1
let margin_slow = v(enslow) - 0.25*v(vslow)
meas tran early_slow when margin_slow=0 rise=1 td=$&live_slow
let follow_slow = v(enslow) - 0.5*v(vslow)
meas tran fall_slow when follow_slow=0 fall=1 td=1.2m
meas tran trip_v find v(vslow) at=$&trip_slow
meas tran low_until_v find v(vslow) at=$&rise_slow
meas tran fall_v find v(vslow) at=$&fall_slow

* time the EN steps
meas tran en_rise when v(enin)=$&half rise=1
meas tran out_rise when v(enlogic)=$&half rise=1 td=150u
meas tran en_fall when v(enin)=$&half fall=1
meas tran out_fall when v(enlogic)=$&half fall=1 td=150u

* average the static current
meas tran idd_off avg i(vdd) from=100u to=199u
meas tran idd_on avg i(vdd) from=300u to=399u

* check the presets were overwritten
foreach name live_fast trip_fast rise_fast early_fast live_slow trip_slow rise_slow early_slow fall_slow trip_v low_until_v fall_v en_rise out_rise en_fall out_fall
  if $name < 0
    echo "measure $name failed"
    let failed = failed + 1
  end
end
if idd_on > 0
  echo "measure idd_on failed"
  let failed = failed + 1
end
if idd_off > 0
  echo "measure idd_off failed"
  let failed = failed + 1
end

* report the figures
let por_delay_fast_us = 1e6*(rise_fast - 10e-6)
let por_hold_fast_us = 1e6*(early_fast - trip_fast)
let por_hold_slow_us = 1e6*(early_slow - trip_slow)
let por_trip_v = trip_v
let por_low_until_v = low_until_v
let por_fall_v = fall_v
let en_rise_ns = 1e9*(out_rise - en_rise)
let en_fall_ns = 1e9*(out_fall - en_fall)
let en_delay_ns = max(en_rise_ns, en_fall_ns)
let idd_on_na = -1e9*idd_on
let idd_off_na = -1e9*idd_off
echo "por_delay_fast_us = $&por_delay_fast_us"
echo "por_hold_fast_us = $&por_hold_fast_us"
echo "por_hold_slow_us = $&por_hold_slow_us"
echo "por_trip_v = $&por_trip_v"
echo "por_low_until_v = $&por_low_until_v"
echo "por_fall_v = $&por_fall_v"
echo "en_rise_ns = $&en_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "en_delay_ns = $&en_delay_ns"
echo "idd_on_na = $&idd_on_na"
echo "idd_off_na = $&idd_off_na"
echo "measures_failed = $&failed"
.endc
.end
