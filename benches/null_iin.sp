Nulling stage input current from the hold capacitor droop

.param vin=0.35 isink=0
.param per={1/15k} half={0.5/15k} gap=0.2u
* Use reltol 1e-4, because with 1e-5 the extracted stage stops with a too-small time step at a PH2 edge.
* On the schematic the two agree within 0.002 pA, with and without a 2 pA sink on VIN. That sink reads
* only 1.3 pA more, because S1 and S3 swap about 0.4 pF between VIN and the fixed VOUT once VIN droops.
* Keep chgtol small, because the default allows charge errors far above the 0.3 fC lost in a period.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-20

* Supply
VDD vdd 0 {vdd}

* Bias stand-ins, about 100 nA into each diode
IPB pbias 0 100n
XMPB pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1
INB vdd nbias 100n
XMNB nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1
VCASP vcasp 0 {vdd-0.5}
VCASN vcasn 0 0.45
VREFS vrefs 0 0.30
RREF vrefs vref 300k

* Non-overlapping phases through kit buffers, phi2 first, 200 ns gaps
VP2 p2s 0 pulse(0 {vdd} 0.1u 2n 2n {half-gap} {per})
VP1 p1s 0 pulse(0 {vdd} {half+0.1u} 2n 2n {half-gap} {per})
XB1 ph1 p1s vdd 0 sg13g2_buf_1
XB2 ph2 p2s vdd 0 sg13g2_buf_1

* Enable at 1 us, SENSE from the second period, HOLD low from the fourth
VENS ens 0 pwl(0 0 1u 0 1.002u {vdd})
VSENSES senses 0 pwl(0 0 {per+1u} 0 {per+1.002u} {vdd})
VHOLDS holds 0 pwl(0 {vdd} {3*per+0.3u} {vdd} {3*per+0.302u} 0)
XB3 en ens vdd 0 sg13g2_buf_1
XB4 sense senses vdd 0 sg13g2_buf_1
XB5 hold holds vdd 0 sg13g2_buf_1

* Hold capacitor, released from the operating point at vin
CHOLD vin 0 10p
.ic v(vin)={vin}

* Known extra sink for the bench's own check, zero in normal runs
ISINK vin 0 {isink}

* VOUT held at the input voltage through a source resistance
VVO vos 0 {vin}
RVO vos vout 10k
CLOAD vout 0 20p

XDUT vdd 0 vin vout ph1 ph2 sense hold en nout vcm pbias nbias vcasp vcasn vref null_stage
CNOUT nout 0 5f

.control
set num_threads=1
save v(vin)
tran 1u 1.488m
echo "progress: transient done"

* Sample VIN in the middle of phi2 of periods 12 and 22, with every switch on it open. VBOOT settles
* with a time constant near 0.4 ms once HOLD falls, and the current read over periods 6 to 16 was twice as high.
let v_start = 1e9
let v_end = 1e9
meas tran v_start find v(vin) at=820.0e-6
meas tran v_end find v(vin) at=1486.667e-6
if (v_start < 10) & (v_end < 10)
  let iin = abs(v_start - v_end) * 10e-12 / (10 / 15e3) * 1e12
  echo "iin_pa = $&iin"
else
  echo "error: VIN was not sampled at both ends"
end
.endc

.end
