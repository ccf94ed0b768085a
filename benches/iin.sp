azbuf input current from the hold capacitor droop
.param vin=0.35 t_sample=15u en_at=20u period={1/15k} isink=0

* Ramp the supply from zero, so the operating point is the unpowered circuit
VDD vdd 0 pwl(0 0 10u {vdd})

* Clock and enable through a source resistance, with 1 pF of pin and wire load on each, so
* their edges take about 2 ns. Bare, these nodes had only the 1 fF shunt and the gates, and an
* ss_cold mismatch run stopped at a CLK edge with a too-small time step.
* A static kit buffer on EN stopped the simulator with a too-small time step at its inner node.
VCLKSRC clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
RCLK clk_src clk 1k
CCLK clk 0 1p
VENSRC en_src 0 pwl(0 0 {en_at} 0 {en_at+5n} {vdd})
REN en_src en 1k
CEN en 0 1p

* Sampled reference on the bench hold capacitor
CHOLD vin 0 10p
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

* Known extra sink for the bench's own check (zero in normal runs)
ISINK vin 0 {isink}

* ADC reference load
CLOAD vout 0 20p

XDUT vdd 0 en clk vin vout ready azbuf

.include cells/azbuf_core.spice
.include cells/azbuf.spice
.model azctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/azctl"]

* Tighten the tolerances, because the default abstol of 1 pA equals the stretch limit
.option method=gear abstol=1e-15 reltol=1e-4 vntol=1e-8
* 1 fF on every node, a lower bound on its wire capacitance. The bare inner nodes of kit
* standard cells, driven through a source resistance, stopped ngspice with a too-small time step.
.option cshunt=1e-15
* 1e15 Ohm from every node to ground: 0.5 fA from the hold capacitor at VIN = 0.5 V, 0.05% of the 1 pA stretch
* target. Without it, three ss_cold runs with the extracted nulling stage stopped with a too-small
* time step just after a CLK edge (134, 667 and 868 us); with it the same decks ran on.
.option rshunt=1e15

.control
set num_threads=1
* Restore the analog truncation tolerance, which ngspice lowers to 1 for code models. With 1 a
* wake-up at ff_hot took about 30 CPU minutes, and the sign-off would not fit CI's two hours.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin) v(xdut.hold) v(ready) v(xdut.xcore.xnull.vboot) v(xdut.xcore.xnull.g1)
tran 1u 1.66m

* Hand the waveforms to the measurement script
let hold = v(xdut.hold)
let vboot = v(xdut.xcore.xnull.vboot)
let g1 = v(xdut.xcore.xnull.g1)
wrdata iin.txt vdd vin hold ready vboot g1

* Log the simulator's own analysis time for the run-time report
rusage time
.endc
.end
