azbuf tracking after a full-range input step
.param en_at=20u period={1/15k}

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

* Reference stepping from 0.2 V to 0.5 V in mid phi1 of the fourteenth period
VREF ref 0 pwl(0 0.2 {13.25*period} 0.2 {13.25*period+1u} 0.5)
RREF ref vin 10k
CHOLD vin 0 10p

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

.control
set num_threads=1
* Restore the analog truncation tolerance, which ngspice lowers to 1 for code models. With 1 a
* wake-up at ff_hot took about 30 CPU minutes, and the sign-off would not fit CI's two hours.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(vin) v(vout) v(xdut.hold)
tran 1u 2.06m 0 0.25u

* Hand the waveforms to the measurement script
let hold = v(xdut.hold)
wrdata track.txt vdd vin vout hold

* Log the simulator's own analysis time for the run-time report
rusage time
.endc
.end
