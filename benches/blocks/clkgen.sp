Non-overlapping clock generator
.option method=gear reltol=1e-4

* supply, 15 kHz clock and enable through kit cells
VDD vdd 0 {vdd}
VCK ckin 0 pulse(0 {vdd} 2u 5n 5n 33.33u 66.67u)
Xck clk ckin vdd 0 sg13g2_buf_1
VEN enin 0 pwl(0 0 70u 0 70.005u {vdd})
Xen en enin vdd 0 sg13g2_buf_1

Xdut vdd 0 clk en ph1 ph1b ph2 ph2b clkgen

* output loads
Cl1 ph1 0 20f
Cl1b ph1b 0 20f
Cl2 ph2 0 20f
Cl2b ph2b 0 20f

.save v(vdd) v(ph1) v(ph2) i(vdd)
.tran 10n 300u 0 20n

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]

* gaps and widths in the third clock period
meas tran t1fall when v(ph1)=$&half td=130u fall=1
meas tran t2rise when v(ph2)=$&half td=130u rise=1
meas tran t2fall when v(ph2)=$&half td=130u fall=1
meas tran t1rise when v(ph1)=$&half td=130u rise=1
meas tran t2fall2 when v(ph2)=$&half td=130u fall=2

* both phases held low before EN rises
meas tran ph1_off max v(ph1) from=1u to=69u
meas tran ph2_off max v(ph2) from=1u to=69u

* PH1 edges, 10 to 90 %
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran r10 when v(ph1)=$&lo td=130u rise=1
meas tran r90 when v(ph1)=$&hi td=130u rise=1
meas tran f90 when v(ph1)=$&hi td=130u fall=1
meas tran f10 when v(ph1)=$&lo td=130u fall=1

* current over whole periods
meas tran idd avg i(vdd) from=135.33u to=268.67u

let gap12_ns = 1e9*(t2rise - t1fall)
let gap21_ns = 1e9*(t1rise - t2fall)
let ph1_width_us = 1e6*(t1fall - t1rise)
let ph2_width_us = 1e6*(t2fall2 - t2rise)
let idd_na = -1e9*idd
let ph1_rise_ns = 1e9*(r90 - r10)
let ph1_fall_ns = 1e9*(f10 - f90)
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "ph1_width_us = $&ph1_width_us"
echo "ph2_width_us = $&ph2_width_us"
echo "idd_na = $&idd_na"
echo "ph1_rise_ns = $&ph1_rise_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
let ph_off_mv = 1000*max(ph1_off, ph2_off)
echo "ph_off_max_mv = $&ph_off_mv"
.endc
.end
