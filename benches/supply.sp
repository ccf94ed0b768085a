azbuf supply current, powered down and active
.param en_at=200u period={1/15k} step_at=1.6m step=-0.12

* Ramp the supply from zero, so the operating point is the unpowered circuit, and step it once awake
VDD vdd 0 pwl(0 0 10u {vdd} {step_at} {vdd} {step_at+5u} {vdd+step})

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

* Sampled reference and load
CHOLD vin 0 10p
.ic v(vin)=0.35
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

.control
set num_threads=1
* Restore the analog truncation tolerance, which ngspice lowers to 1 for code models. With 1 a
* wake-up at ff_hot took about 30 CPU minutes, and the sign-off would not fit CI's two hours.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) i(VDD) v(xdut.hold) v(vin)
tran 1u 1.7m 0 0.25u

* Hand the waveforms to the measurement script
let idd = -i(VDD)
let hold = v(xdut.hold)
wrdata supply.txt vdd en idd hold vin

* Log the simulator's own analysis time for the run-time report
rusage time
.endc
.end
