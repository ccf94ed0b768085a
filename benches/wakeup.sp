azbuf wake-up and residual offset
.param vin=0.35 en_at=20u period={1/15k}
.param tstop=2.1m

* Ramp the supply from zero, so the operating point is the unpowered circuit
VDD vdd 0 pwl(0 0 10u {vdd})

* Clock and enable through a source resistance
* A static kit buffer on EN stopped the simulator with a too-small time step at its inner node.
VCLKSRC clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
RCLK clk_src clk 1k
VENSRC en_src 0 pwl(0 0 {en_at} 0 {en_at+5n} {vdd})
REN en_src en 1k

* Sampled reference on the bench hold capacitor
CHOLD vin 0 10p
.ic v(vin)={vin}

* ADC reference load
CLOAD vout 0 20p

XDUT vdd 0 en clk vin vout azbuf

.include cells/azbuf_core.spice
.include cells/azbuf.spice
.model azctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/azctl"]
* abstol of 1e-14, because whole-circuit runs at ss_cold stopped with a too-small time step at 1e-13
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(vin) v(vout) v(xdut.sense) v(xdut.hold)
tran 1u 2.1m

* Hand the waveforms to the measurement script
let sense = v(xdut.sense)
let hold = v(xdut.hold)
wrdata wakeup.txt vdd en vin vout sense hold
.endc
.end
