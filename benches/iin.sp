azbuf input current from the hold capacitor droop in steady state
.param vin=0.35 en_at=20u period={1/15k} isink=0

* Ramp the supply from zero, so the operating point is the unpowered circuit
VDD vdd 0 pwl(0 0 10u {vdd})

* Clock and enable through a source resistance, with 1 pF of pin and wire load on each
VCLKSRC clk_src 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
RCLK clk_src clk 1k
CCLK clk 0 1p
VENSRC en_src 0 pwl(0 0 {en_at} 0 {en_at+5n} {vdd})
REN en_src en 1k
CEN en 0 1p

* Release the loop at the start of the phi2 in the third period, as the sequencer does after its
* trials. The sequencer's outputs come from kit buffers, as in its own netlist, with SENSE and HOLD
* switched by the bench and the trim held at mid-scale, so the run needs no co-simulation and no
* trim search. The auxiliary loop takes up the nominal circuit's offset, a few trim steps at most.
VSENSESRC sense_src 0 pwl(0 0 {2.5*period+0.5u} 0 {2.5*period+0.502u} {vdd})
VHOLDSRC hold_src 0 pwl(0 {vdd} {2.5*period+0.5u} {vdd} {2.5*period+0.502u} 0)
XBS sense sense_src vdd 0 sg13g2_buf_1
XBH hold hold_src vdd 0 sg13g2_buf_1
XBT strobe lo vdd 0 sg13g2_buf_1
XLO lo vdd 0 sg13g2_tielo
XHI hi vdd 0 sg13g2_tiehi
XB0 trim0 lo vdd 0 sg13g2_buf_1
XB1 trim1 lo vdd 0 sg13g2_buf_1
XB2 trim2 lo vdd 0 sg13g2_buf_1
XB3 trim3 lo vdd 0 sg13g2_buf_1
XB4 trim4 lo vdd 0 sg13g2_buf_1
XB5 trim5 hi vdd 0 sg13g2_buf_1

* Sampled reference on the bench hold capacitor
CHOLD vin 0 10p
.ic v(vin)={vin}

* Hold VIN on the reference until a quarter period before the droop window, so the first closures
* of S1 and the loop's settling leave it where it started. The conductance is exactly zero after.
VREF ref 0 {vin}
BREFRESH ref vin I = (v(ref) - v(vin)) * 1e-4 * 0.5 * (1 - tanh((time - {7.25*period}) / 0.2e-6))

* Known extra sink for the bench's own check (zero in normal runs)
ISINK vin 0 {isink}

* ADC reference load
CLOAD vout 0 20p

* Every block but the sequencer
XPUMP vdd 0 en nbias vpump pump
XCORE vdd 0 vpump nbias en clk vin vout vout sense hold strobe cmp trim0 trim1 trim2 trim3 trim4 trim5 azbuf_core
XPOR vdd 0 en enpor por
XHEAD vdd 0 vout nbias enpor enlogic headroom

.include cells/azbuf_core.spice
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-14
* 1 fF on every node, a lower bound on its wire capacitance. The bare inner nodes of kit
* standard cells, driven through a source resistance, stopped ngspice with a too-small time step.
.option cshunt=1e-15
* 1e15 Ohm from every node to ground: 0.5 fA from the hold capacitor at VIN = 0.5 V, 0.05% of the 1 pA stretch
* target
.option rshunt=1e15

.save v(vdd) v(vin) v(vout) v(hold) v(xcore.xnull.vboot) v(xcore.xnull.g1)
* Steps of at most 0.25 us, as in the wake-up bench
.tran 1u 1.187m 0 0.25u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settle at the wake-up tolerances up to seven periods (466.7 us)
stop when time > 466.7u
run

* Tighten the tolerances for the droop window, because the default abstol of 1 pA equals the
* stretch limit
option abstol=1e-15 vntol=1e-8
delete all
resume

* Hand the waveforms to the measurement script
let hold = v(hold)
let vboot = v(xcore.xnull.vboot)
let g1 = v(xcore.xnull.g1)
wrdata iin.txt vdd vin vout hold vboot g1

* Log the simulator's own analysis time for the run-time report
rusage time
.endc
.end
