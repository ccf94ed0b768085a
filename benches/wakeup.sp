azbuf wake-up and residual offset
.param vin=0.35 chold=10p t_sample=15u en_at=20u en_rise=5n vdd_rise=10u tstop=1.7m period={1/15k}

* Ramp the supply from zero, so the operating point is the unpowered circuit
VDD vdd 0 pwl(0 0 {vdd_rise} {vdd})

* Clock and enable through a source resistance, with 1 pF of pin and wire load on each, so
* their edges take about 2 ns. Bare, these nodes had only the 1 fF shunt and the gates, and an
* ss_cold mismatch run stopped at a CLK edge with a too-small time step.
* A static kit buffer on EN stopped the simulator with a too-small time step at its inner node.
VCLKSRC clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
RCLK clk_src clk 1k
CCLK clk 0 1p
* en_at=1n with en_rise equal to vdd_rise ties EN to the ramping supply
VENSRC en_src 0 pwl(0 0 {en_at} 0 {en_at+en_rise} {vdd})
REN en_src en 1k
CEN en 0 1p

* Sampled reference on the bench hold capacitor
CHOLD vin 0 {chold}
.ic v(vin)={vin}

* Sample the reference onto the hold capacitor for the first 15 us, and refresh it for about 7 us
* after READY rises, as the chip's sample-and-hold must, because the wake-up moves VIN by millivolts.
* The sampling does not rely on the operating point, which at ss_cold left VIN up to 0.24 V
* from its initial condition. The conductance is exactly zero outside both windows, so the bench adds
* no leakage.
VREF ref 0 {vin}
RREADY ready readyd 1Meg
CREADY readyd 0 10p
BREFRESH ref vin I = (v(ref) - v(vin)) * 1e-4 * (0.5 * (1 - tanh((time - {t_sample}) / 0.2e-6))
+ + 0.25 * (1 + tanh((v(ready) - {0.5*vdd}) / 0.02)) * (1 + tanh(({0.5*vdd} - v(readyd)) / 0.02)))

* ADC reference load
CLOAD vout 0 20p

XDUT vdd 0 en clk vin vout ready azbuf

.include cells/azbuf_core.spice
.include cells/azbuf.spice
.model azctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/azctl"]
* abstol of 1e-14, because whole-circuit runs at ss_cold stopped with a too-small time step at 1e-13
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-14
* 1 fF on every node, a lower bound on its wire capacitance. The bare inner nodes of kit
* standard cells, driven through a source resistance, stopped ngspice with a too-small time step.
.option cshunt=1e-15
* 1e15 Ohm from every node to ground: 0.5 fA from the hold capacitor at VIN = 0.5 V, 0.05% of the 1 pA stretch
* target. Without it, three ss_cold runs with the extracted nulling stage stopped with a too-small
* time step just after a CLK edge (134, 667 and 868 us); with it the same decks ran on.
.option rshunt=1e15

* Steps of at most 0.25 us. With the pump's slower ring, steps of 0.4 to 1 us ran up to the
* onset of the ring edge at the first squaring stage, and wake-ups at tt and ss_cold stopped there
* with a too-small time step. With 0.5 us the tt run stopped 43 ns later.
.tran 1u {tstop} 0 0.25u

.control
set num_threads=1
* Restore the analog truncation tolerance, which ngspice lowers to 1 for code models. With 1 a
* wake-up at ff_hot took about 30 CPU minutes, and the sign-off would not fit CI's two hours.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(vin) v(vout) v(xdut.sense) v(xdut.hold) v(ready) v(ref) v(xdut.vpump)
save v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
run

* Hand the waveforms to the measurement script
let sense = v(xdut.sense)
let hold = v(xdut.hold)
let vpump = v(xdut.vpump)
let trim0 = v(xdut.trim0)
let trim1 = v(xdut.trim1)
let trim2 = v(xdut.trim2)
let trim3 = v(xdut.trim3)
let trim4 = v(xdut.trim4)
let trim5 = v(xdut.trim5)
wrdata wakeup.txt vdd en vin vout sense hold ready ref vpump trim0 trim1 trim2 trim3 trim4 trim5

* Log the simulator's own analysis time for the run-time report
rusage time
.endc
.end
