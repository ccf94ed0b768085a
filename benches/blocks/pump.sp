Pump with its bias into a resistive load
* Tolerances, shunt capacitance and step limit as in the whole-circuit decks, so the time
* points counted here are the ones the pump adds to a wake-up run
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-14
.option cshunt=1e-15

* supply and enable
VDD vdd 0 {vdd}
VEN enin 0 pwl(0 0 20u 0 20.005u {vdd})
Xen en enin vdd 0 sg13g2_buf_1

* bias and pump
Xbias vdd 0 en pbias nbias vcasp vcasn vref bias
Xpump vdd 0 en nbias vpump pump

* load, about 2.5 uA at 2 V in four rhigh segments
XRL1 vpump l1 0 rhigh w=0.5u l=67.5u
XRL2 l1 l2 0 rhigh w=0.5u l=67.5u
XRL3 l2 l3 0 rhigh w=0.5u l=67.5u
XRL4 l3 lb 0 rhigh w=0.5u l=67.5u
Vload lb 0 0

.save v(vdd) v(vpump) v(xpump.bota) i(vdd) i(vload)
.tran 1u 2.1m

.control
set num_threads=1
run

* check that the run reached the end
let tend = time[length(time)-1]
if tend < 2.0999e-3
  echo "pump run stopped early at $&tend s, no figures"
  rusage time
  quit
end

* settled output and ripple
meas tran vpump_v avg v(vpump) from=1.9m to=2.1m
meas tran vpump_max max v(vpump) from=1.9m to=2.1m
meas tran vpump_min min v(vpump) from=1.9m to=2.1m
meas tran iload avg i(vload) from=1.9m to=2.1m
meas tran idd avg i(vdd) from=1.9m to=2.1m
meas tran idd_off avg i(vdd) from=5u to=20u

* oscillator frequency over 3 periods of plate A, which fit the last 200 us at ss_cold
let half = 0.5*v(vdd)[0]
meas tran tfirst when v(xpump.bota)=$&half td=1.9m rise=1
meas tran tlast when v(xpump.bota)=$&half td=1.9m rise=4

* Count the accepted time points inside those 3 periods
let inside = (time ge tfirst) * (time le tlast)
let points = mean(inside)*length(time)

let ripple_mv = 1000*(vpump_max - vpump_min)
let fosc_khz = 3/(tlast - tfirst)/1000
let points_per_cycle = points/3
let idd_ua = -1e6*idd
let idd_off_na = -1e9*idd_off
let iload_ua = 1e6*iload
echo "vpump_v = $&vpump_v"
echo "ripple_mv = $&ripple_mv"
echo "fosc_khz = $&fosc_khz"
echo "points_per_cycle = $&points_per_cycle"
echo "idd_ua = $&idd_ua"
echo "iload_ua = $&iload_ua"
echo "idd_off_na = $&idd_off_na"
rusage time
.endc
.end
