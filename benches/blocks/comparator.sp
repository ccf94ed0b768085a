Trim comparator testbench

.param vdd=1.2
.option method=gear reltol=1e-4

* Supplies, the block on its own source
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* Strobe every 2 us, high for 0.5 us, through a buffer
Vck cks 0 pulse(0 {vdd} 1u 2n 2n 0.5u 2u)
XBCK clk cks vddb 0 sg13g2_buf_1

* Inputs around 0.30 V, decisions + + - - + -
Vinn inn 0 0.30
Vinp inp 0 pwl(0 0.3002 4.2u 0.3002 4.3u 0.2998 8.2u 0.2998 8.3u 0.3002 10.2u 0.3002 10.3u 0.2998)

* Device under test with a gate load
XDUT vdd 0 clk inp inn out comparator
XBLD outb out vddb 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(clk) v(out) vdd#branch
tran 2n 12.5u
echo "progress: transient done"
let vh = 0.5 * v(vdd)[0]

* Decisions after each strobe
meas tran d0 find v(out) at=1.9e-6
meas tran d1 find v(out) at=3.9e-6
meas tran d2 find v(out) at=5.9e-6
meas tran d3 find v(out) at=7.9e-6
meas tran d4 find v(out) at=9.9e-6
meas tran d5 find v(out) at=11.9e-6
let dec0 = d0 gt vh
let dec1 = d1 gt vh
let dec2 = d2 gt vh
let dec3 = d3 gt vh
let dec4 = d4 gt vh
let dec5 = d5 gt vh
echo "decision_0_pos = $&dec0"
echo "decision_1_pos = $&dec1"
echo "decision_2_neg = $&dec2"
echo "decision_3_neg = $&dec3"
echo "decision_4_pos = $&dec4"
echo "decision_5_neg = $&dec5"
let errors = (1 - dec0) + (1 - dec1) + dec2 + dec3 + (1 - dec4) + dec5
echo "decision_errors = $&errors"

* Decision delay from the strobe edge, both signs
meas tran tck_f when v(clk)=$&vh rise=1 td=4.5e-6
meas tran tout_f when v(out)=$&vh fall=1 td=4.5e-6
meas tran tck_r when v(clk)=$&vh rise=1 td=8.5e-6
meas tran tout_r when v(out)=$&vh rise=1 td=8.5e-6
let delay_fall_ns = (tout_f - tck_f) * 1e9
let delay_rise_ns = (tout_r - tck_r) * 1e9
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"

* Supply with CLK low, and charge per strobe
meas tran idd_idle avg vdd#branch from=11.7e-6 to=12.4e-6
meas tran qstrobe integ vdd#branch from=8.8e-6 to=10.8e-6
let idd_idle_na = -idd_idle * 1e9
let q_strobe_fc = -qstrobe * 1e15
echo "idd_idle_na = $&idd_idle_na"
echo "q_strobe_fc = $&q_strobe_fc"
.endc

.end
