Design failures
===============

Each entry is a failure met while designing a block or the whole circuit,
with its cause and the fix now in the design.

main_amp
--------

VPUMP tail current 15% above the mirror ratio
   The lv NMOS reference sink has little output resistance (gm/gds near 50
   even at L = 4 um), and its drain sat 0.4 V above the NBIAS diode. The
   reference was cut to one unit and the hv tail ratio set to 22.

Phase margin of 101 degrees with the unity-gain frequency at 644 kHz
   The 60 kOhm nulling resistor put the zero below the output pole. A sweep
   chose 41 kOhm with 9.6 pF, which gives 76 degrees and 382 kHz at tt.

Trim range of 8.18 mV at ss_cold
   The tail current was cut from 2.64 to 2.4 uA, the auxiliary resistor
   raised to keep alpha_m at or above 100, and the DAC units resized. The
   range is now 9.07 mV at ss_cold on the block bench.

Systematic offset up to -1 mV at ff_hot
   The second-stage NMOS and the load mirror sat at different gate
   voltages across corners. Narrowing the second stage to 1.2/0.5 um
   centres the systematic offset within 0.6 mV.

Bias noise at the output
   Noise on PBIAS added 23 nV/rtHz at ss_cold, because the output-stage
   load multiplies it by 32 and the loop gain at 50 kHz is only about 6. A
   5 MOhm rhigh and 1.9 pF cap_cmim filter on that gate brought the total
   from 53.3 to 48.6 nV/rtHz on the block bench.

Pump ripple on VOUT through the tail
   With 5 mV of input offset cancelled by DAC currents, the block bench
   read 31 uV of VOUT per volt of VPUMP at DC and 92 uV/V at 50 kHz at tt,
   because the pair's gm followed the tail current. An hv PMOS cascode was
   added with its gate a diode and a resistor drop below VPUMP. With the
   resistor between the mirror diode and its sink, the reading at 50 kHz
   rose to 735 uV/V, since the resistor's capacitance to the substrate sat
   on the mirror gate and returned 22 times over as tail current, so the
   resistor was given a branch of its own. At 100 nA and 2.5 MOhm, with an
   ideal source in place of the mirror's sink, its delay still left 6.6
   uV/V at 50 kHz, so that branch was run at two units with half the
   resistance. The sink's output conductance and drain capacitance also
   return through the mirror ratio, so the ratio was raised to 11. A 2.7/8 um lv
   NMOS sink under a 1/16 um hv NMOS cascode left the trim bench's drift
   margin at -3.8, -2.4 and -0.9 steps at ss_cold, tt and ff_hot, against
   at least 1. Two NBIAS units under that long cascode kept the margin, so
   a sink that is not a copy of the NBIAS unit most likely loses the tail's
   ratio to the DAC units over temperature. But at ss_cold the units sat
   near the edge of saturation and the noise bench read 58.5 nV/rtHz at
   VIN 0.5 V and VPUMP 1.75 V. The last version had two NBIAS units under a 2/2
   um hv NMOS: drift margin 1.19 to 1.27 steps, 54.7 nV/rtHz there, and
   3.3 to 9.5 uV/V at DC and 4.8 to 18.3 uV/V at 50 kHz over tt, ss_cold
   and ff_hot, five to nine times below the plain tail (block, trim, noise
   and pm benches on the schematic, signoff sim). The pm bench was run with
   that tail only at VPUMP 1.75 V. In the clean-clone .ci/run of 42f5428
   the pm bench at ff_hot with its default VPUMP found no unity crossing of
   the loop gain, so both phase-margin rows gave no value there, and the
   plain tail is back until that is understood.

Phase margin of 122 degrees in phi2 at ff_hot
   After the output load got its own bias copy and NBIAS its capacitor,
   the pm bench read 122.4 degrees in phi2 at ff_hot with a loop gain of
   only 16 dB at low frequency. Each of the two changes alone left 68 to 69
   degrees. C_M has no DC path in phi2, so in the bench's operating point
   its level came from leakage and the 1 TOhm node shunts, and the main
   path lost most of its gain.
   The bench now holds C_M at its phase-1 level through 100 MOhm in phi2
   and reads 69.1 degrees there.

null_stage and comparator
-------------------------

Comparator decisions alternating at 0.2 mV
   The NOR SR latch loaded the two latch nodes differently depending on the
   stored state. Equal inverter buffers and a NAND latch fixed it.

Wrong HOLD-trial signs and 0.3 mV lost from VIN
   The bootstrap supply built up too slowly (150 fF flying capacitor
   against a 300 fF reservoir), so S3 was weak and the nulling input
   floated. A 300 fF flying capacitor with a 100 fF reservoir fixed it.

OTA output stuck below about 0.5 V
   lv NMOS preamp loads held the preamp nodes at 0.1 V. hv NMOS loads put
   them near 0.5 V.

Apparent gm_1 of 3.5 uS
   A 0.3/1 um C_N switch dumped 0.66 mV onto C_N at each opening. A 0.3/0.13
   um switch with a half-size dummy cut that to 10 uV.

No operating point at ss_cold
   The flying-capacitor plates and the bootstrap rail floated in DC. A NOR
   pair now holds the plates whenever PH1 is low, and an hv PMOS diode from
   VDD feeds the rail. With that diode's bulk on the rail, the rail sat
   higher at ff and the charge into VIN rose to 34 aC a period, so the bulk
   went to VDD.

Preamp starved at ss_cold with VIN = 0.5 V, and gm_1 of 4 uS at ff with VIN = 0.2 V
   The input pair was changed from 40/1 um to 160/0.4 um with its bulk on
   VDD, which keeps it saturated over the input range.

NOUT reset released too early
   Resetting the comparator's input only during phi2 left NOUT 19 mV off,
   because the comparator kicks its inputs when the strobe falls at the
   clock edge, after phi2 has ended. The reset now lasts from the start of
   phi2 to the start of the next phi1.

Bootstrap reservoir that never filled
   With the local reservoir's refill device gated by VBOOT and a weak
   start-up path (first two diodes in series), vloc stayed near 60 mV and
   VBOOT near 0.38 V for several periods at tt. The start-up diode from VDD
   is now strong and is switched off only when HOLD falls. With the diode
   above its switch, the node between them had no DC value and the
   operating point failed at ss_cold, so the switch sits at VDD.

Refill device too weak
   At 0.3/6 um (about 110 MOhm) the refill device left vloc 42 mV below
   VOUT at ff_hot and VIN = 0.5 V, which pulled VBOOT down. It is 0.6/3 um.

Stacked lv pull-downs on the bootstrapped gates
   Two lv NMOS in series drew 16 fC a period from VBOOT at ff_hot and
   VIN = 0.5 V and kept the turn-off spike. The pull-downs are hv NMOS.

Own auxiliary pair out of range
   A 4 MOhm degeneration resistor raised alpha_n to 19 to 26, and alpha_n
   times the stage's 6-sigma offset (234 mV at tt) exceeded the pair's
   222 mV range at its gate. The resistor is 2 MOhm.

Sampled-noise estimate without a clock
   With static phases VBOOT sits one diode below VDD, so at VIN = 0.35 V
   and ss_cold S1 and S3 were nearly off and the noise read 1.2 uV/rtHz.
   The noise deck runs at VIN = 0.2 V. Weighting the input-referred density
   by the phi2 loop's low-pass also grew without bound at high frequency,
   so the deck integrates the noise on C_N and divides it by alpha_n.

trim_dac
--------

Trim step drifting 25% from 0 to 70 C
   The DAC units were copies of the rhigh beta multiplier, so the trim
   referred to the input followed n U_T. A replica of the multiplier's
   PMOS unit degenerated by rppd now feeds the units. With a ratio K of 8
   the log term kept 13% of drift, with 16 it keeps 8.6%, and 32 gained
   little more (7.8%), so K is 16.

bias, pump and clkgen
---------------------

Two devices with one name in the pump
   A duplicate instance name let ngspice run while it silently dropped one of
   the two devices. The doubler devices were renamed.

Ring oscillator that would not start
   With one large timing capacitor on one node, the ring settled at its trip
   point. Equal capacitors on all three nodes fixed it. An NMOS-only starved
   ring gave too small a swing and parked the gate input at mid-rail, so both
   sides are starved and two squaring stages follow.

Schmitt-trigger relaxation oscillator
   Every variant stopped the simulator with a too-small time step within 20
   to 400 us. It was replaced by the plain ring.

Bias current of 68 nA instead of 100 nA
   The first bench held the test drain at 1.2 V, and channel-length
   modulation hid the error. The bench now holds the test drain at the diode
   voltage, and the resistors were rescaled.

Pump start-up too slow at ss_cold
   The hv NMOS switches of the doubler have body effect and bootstrap only
   over many cycles, so VPUMP took 52 to 134 us to settle in several
   versions. The NMOS switches are 16 um wide, and a start-up boost, timed by
   a 2.4 pF capacitor and faded out by two half-unit sinks in series, runs
   the ring faster for the first few tens of microseconds.

Bias falling back after its start-up pulse inside the macro
   The start-up bench first loaded the bias with one NMOS mirror and the
   pump with resistors, and read 40.7 us at ss_cold. With every block that
   the bias feeds in place (signoff sim of the startup bench, ss_cold, VIN
   0.5 V) it read 115.7 us from EN and 81.7 us after a supply ramp. The start
   device lifted NBIAS to 0.44 V and SENSE rose 3 to 5 us after EN, but the
   current then fell to about 1 nA and took about 100 us to climb back. The
   cause was main_amp's output-load filter, 5.7 MOhm and 3.7 pF hung on
   PBIAS. Its capacitor sits at VDD in power-down, and its charge current,
   up to 86 nA, exceeded the 63 nA bias current at ss_cold. Shorting the
   filter resistor in the same deck took the bias to its point 5 us after
   EN. The filter is now fed from a half-unit copy with a diode of its own,
   so PBIAS and NBIAS carry only gates. The bias then settled in 5.5 us,
   but VPUMP took 49.1 us, because the start-up pulse had drained the
   boost timer through its half-unit sink. Two half units in series made it
   35.2 us. A CLK edge then kicked NBIAS by 0.8 mV at ff_hot, 5.4% of the
   current, so the bias read 146.7 us there. 1.9 pF on NBIAS removed that.
   The same capacitor on PBIAS as well left VPUMP at 62.0 us at ss_cold, so
   PBIAS has none. A single NMOS unit as the filter's copy gave the output
   load about 30% more current at tt, since its drain sits near 0.65 V, so the
   copy is two half units in series into a half-width diode.

Pump too costly to simulate
   At 264 kHz the pump took about 180 time points a cycle and about 90% of
   the CPU time of a whole-circuit run. It was moved to 98 kHz at tt with
   80 pF flying capacitors and a 36 pF reservoir, about 199 pF of cap_cmim in
   all, and a 2.1 ms run of bias and pump then took 81 CPU seconds at tt.
   That still left the pump with about 70% of a whole-circuit run's time
   points (see 'Pump slowed for cheaper whole-circuit runs').

Simulator stops in the pump
   'timestep too small' appeared during plate transitions, once at a bare
   ring source node with almost no capacitance. 20 fF on each ring source
   node and 5 kOhm rppd in series with each plate driver removed every stop
   seen in 2.1 ms runs at the three corners. The cause is not proven gone.

Simulator stops at the plate-drive gate
   Whole-circuit runs still stopped with 'timestep too small' as the ring's
   slow edge passed through the squaring stages. A pump-only deck stopped
   the same way at 349 us at tt, with the trouble at EN, an input of the
   NAND that gated the plate drive. The NAND was replaced by an inverter,
   because the parked ring already holds the plates still in power-down,
   and 20 fF of cap_cmim was placed on the first squaring stage's output.
   Pump-only runs of 2.1 ms then passed at all three corners.

Latch relaxation oscillator for the pump
   A NAND SR latch oscillator cost 40 to 45 time points a cycle with about
   10 fF on its nodes, because ngspice stepped over each flip in one step,
   and every variant stopped within 1 ms at some corner as the latch began
   to flip after steps of 0.4 to 1 us. With 20 to 50 fF it cost about 150
   points a cycle with the doubler and still stopped in the whole circuit.
   Its frequency also spread from 70 to 283 kHz. The starved ring stays.

Kit gates in the pump's plate drive
   The squaring stages and plate drivers are own devices now, with 50 fF
   and about 30 uA on each stage and 0.5 pF on each bottom plate, so no
   pump node switches in picoseconds. The pump still takes 233 to 243
   time points a cycle, and a whole wake-up costs as much as before, so
   the kit gates were not what set the cost. Points a cycle roughly double
   once a node holds more charge than chgtol (about 10 fF).

Smaller pump capacitors and weaker plate drivers
   40 and 20 pF at 98 kHz left VPUMP at 1.83 V with 208 mV of ripple at
   ss_cold, outside the start-up band. 60 pF flying capacitors took 93 us
   to start at ss_cold. Plate drivers of 0.6/1 and 0.15/1 um took about
   66 us. The pump keeps 80 pF, 36 pF and drivers of 2.4/1 and 0.6/1 um.

Pump regulated to the load
   The ring's frequency follows the bias, so it spreads from 57 to 185 kHz
   over the corners, far faster at tt and ff_hot than the load needs, and
   the points of a whole-circuit run follow it. A version fed current from
   VPUMP through 0.5 MOhm of rhigh and an hv PMOS with its gate on VDD into
   the ring's bias node, so the ring slowed once VPUMP passed VDD plus an hv
   threshold, with 65 pF flying capacitors and a 65 pF reservoir. On the
   block bench it ran at 46.5, 37.0 and 77.0 kHz at tt, ss_cold and ff_hot,
   12.7k, 9.3k and 18.5k time points per ms against 24k, 14k and 45k, with
   VPUMP at 2.08, 1.90 and 2.28 V. A latch-free relaxation oscillator in
   place of the ring took 215 points a cycle and stopped on its block bench
   at 271 us. The regulated pump was not kept. Its ripple of 164 to 224 mV,
   about 10% of VPUMP, never stays inside the start-up bench's 5% band, so
   bias_startup read 267 to 290 us against 50, and one of three tt wake-ups
   with it stopped with a too-small time step at 1.245 ms, as the ring edge
   passed the first squaring stage. A whole tt wake-up wrote about 20k rows
   a ms against 30k, so it would have saved about a third of a run.

Pump slowed for cheaper whole-circuit runs
   At 98 kHz the pump's 233 to 243 time points a cycle made most of a
   wake-up's 52,574 points at tt (2178 CPU-s). The ring's capacitors went
   from 170 to 510 fF and the flying capacitors from 80 to 240 pF, so the
   ring runs at 32.7, 18.4 and 62.7 kHz at tt, ss_cold and ff_hot, with 267
   to 282 points a cycle. A 2.1 ms block-bench run now takes 60, 68 and 116
   CPU-s instead of 165, 88 and 282. Three things failed on the way.
   Plate drivers cut to a tenth of their pull-up, to spread each transfer
   and lower the ripple, left VPUMP at 1.66 V and 172 us from its band at
   ss_cold with the core as its load, and a quarter still took 180 us.
   With the first cut's half-unit boost, VPUMP reached its band 78.4 us
   after EN at ss_cold, so the boost is three units (31.3 us). Finally, with the slower ring ngspice took steps of
   0.4 to 1 us up to the onset of the ring edge at the first squaring
   stage, and wake-ups at tt and ss_cold stopped there with a too-small
   time step (559.5 and 383.7 us, and 764.4 us at ss_cold with VIN at
   0.5 V). A step limit of 0.5 us moved the tt stop by 43 ns and stopped
   the ss_cold run at 26.5 us. With 0.25 us the tt, ss_cold and ss_cold
   0.5 V wake-ups and the tt input-current run finished. The whole-circuit
   decks now limit their steps to 0.25 us. The pump holds 0.347 mm2 of
   cap_cmim against 0.134 mm2 before, and its ripple is 156 to 175 mV
   instead of 118 to 126 mV.

Own-device phase outputs in the clock generator
   Phase outputs of own devices with about 6 ns edges cut a tt wake-up to
   467 CPU-s, but one tt run then stopped at a PH1 rising edge. The kit
   buffers drive the phases again, and only the delay stages are own
   devices.

por
---

Power-on threshold spread of 0.37 V over the corners
   A stack of two gate voltages at a fixed current moved with both
   thresholds. The reference current is now the leakage of an lv NMOS with
   its gate at VSS, which rises from ss_cold to ff_hot about as fast as the
   hv thresholds fall, and the trip stays between 0.85 and 0.92 V.

Late trip on a slow ramp at ss_cold
   Only 11 pA of leakage had to charge the detector nodes, so a 1 ms ramp
   tripped at 1.05 V against 0.83 V in DC. A wider leakage device, smaller
   hv PMOS diodes and 10 fF from the comparison node to VDD bring the ramp
   trip within 35 mV of the DC trip.

Reset released too late on a falling supply at ss_cold
   The supply fell to 0.43 V before ENLOGIC dropped. The device that clears
   the delay capacitor is now an lv NMOS and the permanent copy a full unit,
   so the release comes at 0.65 V. The static current rose from 5.6 to
   6.9 nA at tt.

Layout of null_stage
--------------------

Input current of 4.7 pA on the first layout
   The first drawn stage drew 4.73 pA at tt, 70 C and VIN = 0.35 V against
   0.063 pA on the schematic. The gate lines of S3 and S1 passed the input
   node unequally (1.79 and 0.95 fF), so S3's turn-off kick was paid from
   VIN when S1 closed. S1 and S3 now share one drain and their drivers are
   mirrored, which leaves 0.09 and 0.05 fF and 0.048 pA.

C_N larger than one MIM device
   A 10 pF cap_cmim exceeds the kit's largest single MIM (MIM.g). It is
   drawn as four units in parallel, and a 3 um gap between the units broke
   the TopMetal1 spacing (TM1.b), so the gap is 4.6 um.

Two resistor strings in parallel
   The own auxiliary pair's resistor, drawn in segments, was first
   connected at the ends of its first two segments, and LVS found two
   strings in parallel. Its terminals are the first and last ends.

First DRC pass
   TGO.e and pSD.b failed between neighbouring thick- and thin-oxide rows,
   and M1.d, M4.d and TM1.a elsewhere. The script spaces the rows and
   widens those shapes.

VOUT glitch from the stage's wiring
   With the extracted stage, VOUT moved by 183 to 189 uV at tt over the
   last ten periods against about 43 uV with the schematic stage, as spikes
   at the phase edges. The extraction coupled VOUT's wires to fgnd (2.6 fF,
   a full swing at each PH1 edge), vboot (6.1 fF), PH2 (0.9 fF), s3enb and
   g3, about 3.9 fC at a PH1 edge and 2.8 fC at a PH2 edge on the 20 pF
   load. The script now lays VSS wires beside every VOUT bar and spine on
   the same metal, and XMRS is turned so that vloc lies between VOUT and
   the fgnd gate line. That leaves 0.25 and 0.36 fC, mostly where VOUT's M5
   spine crosses the s3enb and g3 bars. A tt wake-up then read 84.1 uV, but
   ff_hot still read 224.5 uV as a spike just after the rising CLK edge,
   which the wiring no longer explains. In the clean-clone .ci/run of
   42f5428 the shielded stage gave 41.9 to 214.3 uV over the three nominal
   wake-ups, but the headroom block bench, which holds the extracted stage,
   stopped with a too-small time step at ss_cold (147 us, node xpor.d), a
   row that had passed, and four of the five ss_cold mismatch wake-ups
   stopped. The shields were taken out again, with the bias loads below.

Input-current bench of the drawn stage stopping at ff_hot
   With the VOUT shields in place, the drawn stage's input-current bench
   stopped with a too-small time step at ff_hot, 70 C and VIN = 0.35 V, at
   1.0001 ms, with trouble at node pbias. The bench fed PBIAS and NBIAS
   from ideal currents into single diodes loaded by the stage's own gates
   only. It now also carries the load of the macro's other blocks, 1 pF on
   PBIAS (about 170 um2 of lv PMOS gate in the trim DAC, the bias and the
   main amplifier) and 0.2 pF on NBIAS, and all nine runs finished (largest
   reading 0.411 pA). Whether the load removes a cause or only moves the
   stop is not known. The load went out with the shields.

Input-current bench at the wake-up's tolerances
   With vntol 1e-7 and abstol 1e-14 instead of 1e-8 and 1e-15, a 2 pA
   bench sink read 1.99 pA more at tt and 70 C (0.10 and 2.09 pA), in 13
   CPU minutes a run instead of about 25. In the clean-clone .ci/run of
   42f5428 the tt run at VIN 0.35 V then stopped with a too-small time step
   at 1.534 ms (node clk), and with it the known-answer test, so the bench
   keeps the tighter tolerances.

Extracted stage at reltol 1e-5
   The input-current bench of the drawn stage stopped with a too-small time
   step at a PH2 edge at reltol 1e-5, with or without cshunt. It runs at
   1e-4, which agreed with 1e-5 within 0.002 pA on the schematic.

Phase edge that stopped the input-current run
   The steady-state input-current bench at ss_cold, VIN 0.35 V and 70 C
   stopped with a too-small time step at 1133.6 us, 0.28 us after a CLK
   rise, on the PH1 edge that the 255 kOhm, 1 pF delay held back by 298 ns.
   The delay resistors were cut to 15 kOhm, so the gaps are 26.8, 40.4 and
   19.0 ns at tt, ss_cold and ff_hot (blk_clkgen), and every phase edge
   still comes from a kit buffer. The three ss_cold input-current runs then
   finished, but in the next clean-clone run three of five ss_cold mismatch
   wake-ups still stopped, 1.7 to 20.7 us after a CLK edge, so the shorter
   gaps do not cure the stops of the whole-circuit runs.

Benches
-------

Noise bench read no figure
   A single-point noise sweep gives a scalar, which ngspice cannot index,
   and the plot names shift after a second analysis. The bench now sweeps
   three points around 50 kHz and reads the middle one from the named plot.

Input-current runs that needed a whole wake-up
   The input-current bench ran the whole wake-up with its trim search, at
   the droop window's tolerances, before a window from 14.75 periods, so it
   cost more than a wake-up run and its ff_hot runs ran out of their
   time-out. The bench now runs every block but the sequencer, with SENSE
   and HOLD switched by the bench through kit buffers at the start of the
   third phi2 and the trim at mid-scale, settles at the wake-up tolerances,
   and tightens abstol and vntol only for the window from 7.75 periods. At
   tt, VIN 0.35 V and 70 C it read 0.098 pA, the figure of the wake-up
   version, and 2.086 pA with a 2 pA bench sink, in 1835 CPU-s for 1.19 ms.

Whole circuit
-------------

Trim decisions wrong at every trial
   The StrongARM's tail switch kicked about 5 fC into its inputs, and NOUT,
   driven by an OTA of about 50 nA, jumped from 0.17 V to 0.65 V at the
   strobe. The comparator now has 0.5 pF on each input, and its input switch
   in null_stage closes only in phi1 of a trial, so that capacitance never
   meets C_N.

Sequencer ran twice as fast in the whole circuit
   The co-simulation input bridge had two thresholds, and an input between
   them reads as unknown. A slow CLK edge through that band reached the
   logic as two rising edges, so SENSE rose one period early and only three
   trials ran. The bridge now has one threshold at half the supply.

Whole-circuit runs far over the CPU budget
   A transient step of 20 ns in the decks capped every time step at 20 ns,
   and the pump's ring oscillator needed about 180 time points a cycle at
   reltol 1e-4. A 2.1 ms run took about 26 CPU minutes. The decks now give
   a 1 us step and let the truncation error set the time points, and the
   pump was reworked for fewer time points a cycle.

Phase margin of 117 degrees at ff_hot in phi1
   With C_N floating in the static phi1 bench, the loop gain dipped below
   unity between about 0.5 and 8 kHz, and the measurement took the first
   unity crossing. It now takes the last, the crossover of the main loop.

No operating point for the pm bench at ss_cold
   The hold nodes that float in a static phase had no DC path. The pm and
   noise benches now set rshunt to 1e12 Ohm. The noise at ss_cold read 57.0
   nV/rtHz without it and 53.7 nV/rtHz with it, because the floating hold
   nodes settle elsewhere.

Whole-circuit runs stopping at ss_cold
   Four of five mismatch samples at ss_cold stopped with 'timestep too
   small' between 98 and 450 us, at the abstol of 1e-13 used first. A
   14-transistor deck of kit MOS devices from the pump's ring stops the same
   way, so the stops come from the device model under ngspice rather than
   from one circuit. abstol of 1e-14 let three of those samples run past
   their stop at no extra cost, and chgtol of 1e-16 let the fourth run too,
   but it doubled the run time, so the benches keep abstol of 1e-14 alone.
   Runs that still stop are listed on the pending list.

Looser tolerances to save CPU time
   reltol of 1e-3 stopped at 30 us and 3e-4 at 832 us with 'timestep too
   small', at the EN driver's inner node. The whole-circuit benches stay at
   1e-4, and EN and CLK reach the circuit through a source resistance
   instead of a kit buffer.

Whole-circuit runs three times slower than the analog circuit alone
   ngspice lowers its truncation tolerance trtol from 7 to 1 when a circuit
   holds code models, and the sequencer's bridges are code models. A 0.3 ms
   piece of the wake-up at tt took 145 CPU seconds and 15335 time points,
   against 56 seconds and 3797 points with xtrtol set back to 7. With the
   larger steps, however, six of seven whole-circuit runs stopped with
   'timestep too small', each as the pump's ring edge reached the plate
   drivers. On one case that stopped at the same instant every time, 50 fF
   on CLK and EN and 100 Newton iterations a step did not help, while
   20 fF on the plate-drive inverter's input and output, the trapezoidal
   method, or reltol of 5e-5 each let the run finish. None of these was
   tried on more than that case, so the wakeup, track and supply benches
   keep ngspice's lowered trtol. The iin bench, whose reltol of 1e-5
   already keeps its steps short, sets xtrtol back to 7. A later wake-up at
   ss_cold and 0.5 V with xtrtol of 7 and 20 fF on the plate-drive
   inverter's input and output stopped at 182 us, and one ss_cold mismatch
   sample still stops with the lowered trtol, so the stops are not cured.

Wake-up moving the held reference by 16.6 mV
   The main pair's source and well rise from ground to about 1.2 V when EN
   rises, and their gate charge lands on the hold capacitor. No sizing
   removes 0.2 fC of accuracy from 166 fC, so the macro now brings READY
   out as a port, and the hold capacitor must be refreshed after READY
   rises. The wakeup and iin benches refresh it for about 7 us from the
   reference through 10 kOhm.


Whole-circuit runs too slow for the CPU budget
   A 2.1 ms run at tt takes about 13 CPU minutes against a budget of 6. A
   0.4 ms piece of the wake-up at tt, run alone on an idle machine, took
   165 s, 21077 accepted and 9818 rejected time points, and 90% of the time
   in loading the PSP models of about 300 devices. With the pump replaced
   by a DC source, for this diagnosis only, the same piece took 34 s, so
   the pump's edges and ring ramps cost 80% of the run. Four attempts on
   the same piece: trtol of 7 took 113 s, but all nine ss_cold wake-ups and
   the ff_hot wake-up then stopped with 'timestep too small'; the
   trapezoidal method took 130 s; twice the ring capacitance, which halves
   the pump's frequency, took 105 s but doubled VPUMP's ripple to 248 mV at
   tt, beyond the 5% band of the start-up row; reltol of 1e-3 stopped at
   22 us. None is adopted, and the row stays on the pending list.

Input-current runs too slow for CI
   With reltol of 1e-5 and ngspice's lowered trtol, an input-current run
   took about 40 CPU minutes at tt, and in CI both runs of the known-answer
   test ran out of their 30 minutes. With trtol set back to 7 the same run
   took 28.6 minutes on a loaded machine. With reltol of 1e-4 as well, the
   run at tt took 9.3 minutes and read -0.097 pA without the bench sink and
   1.888 pA with 2 pA, against -0.121 and 1.864 pA with reltol of 1e-5, the
   same 1.985 pA difference; but four of eight runs at the three corners
   then stopped with 'timestep too small', between 30 us and 1.07 ms. The
   bench kept reltol of 1e-5 with trtol of 7 at first and took reltol of
   1e-4 later. The known-answer test runs under its own configuration with
   three times the time-out.

Whole-circuit runs that stop with trtol of 7
   Eighteen 250 us wake-ups (three corners, VIN of 0.2, 0.35 and 0.5 V, EN
   at 20 and 23 us) with trtol of 7, reltol of 1e-4, vntol of 1e-8 and
   abstol of 1e-15 were run under each change below, counting the runs that
   stopped with 'timestep too small'. As they were: 3 of 18. abstol of
   1e-12: 3 of the 12 finished before the count was stopped. The
   trapezoidal method: 8 of 16. itl4 of 30: the one stop seen came at the
   same instant as before. 10 fF on every node instead of 1 fF: 1 of 16,
   but four of five full ss_cold mismatch wake-ups still stopped. With the
   sequencer's code models taken out and its outputs tied, for diagnosis
   only: 2 of 8, so the logic bridges are not the cause. Two stops were
   read node by node: one came as the pump ring's slow edge passed the
   squaring stages into the plate-drive inverter, the other as the
   clock generator's slow RC delay node passed the threshold of the kit
   inverter after it. Both are slow ramps into a fast kit gate inside a
   loop. None of the changes is adopted, and the whole-circuit benches
   keep ngspice's lowered trtol.

Power-down current read during the start-up transient
   Moving EN from 200 to 100 us on the supply bench put the power-down
   window inside the settling of the supply ramp, and the current read
   73 nA instead of about 40 nA. EN is back at 200 us.

Trim search failing in ss_cold mismatch samples
   In the same clean-clone run, four of five ss_cold mismatch samples
   trimmed to the wrong code (48, 58 and 40 where code 32 is near), and
   the error grew from 1.6 mV before the trials to 8 to 11 mV during them,
   leaving 0.56 to 8.9 mV of offset, beyond the auxiliary range. The same
   corner without mismatch trims correctly. The cause is not found.

Wake-up at ss_cold that does not settle
   With trtol 7, the sampled VIN and the extracted nulling stage, the
   nominal ss_cold wake-up at VIN = 0.35 V was still moving at 1.7 ms, and
   tt at VIN = 0.5 V read -131.8 uV. The same corners settled with the
   schematic stage before the benches sampled VIN. The cause is not found,
   and the rows are on the pending list.

Bootstrap reservoir too slow at ss_cold
   The cause of the two entries above. Rerun with the nulling stage's inner
   nodes saved (ss_cold, 480 us, schematic stage), vloc rose from 0.09 V to
   only 0.29 V in the first 400 us, because its refill device XMRL, a
   0.6/3 um hv NMOS at the replica's gate-source voltage, sits below the hv
   threshold at ss_cold. VBOOT = vloc + VREP lagged with it, S3 stayed
   almost off, the nulling input lay 8 mV below VOUT while C_N self-nulled,
   and the first two trial decisions went the wrong way: the code ended at
   48 with 3.3 mV of offset, where the run read -0.71 mV at code 32 before
   the trials. A 0.3/0.13 um lv NMOS XMRS, gated by HOLD, now ties vloc to
   VOUT through the wake-up; with it vloc reached VOUT in the first period
   and the ss_cold runs trimmed to codes 29 to 32.
   The same runs then drifted after HOLD fell: vloc sank by 10 to 17 mV a
   period, since XMRL could not refill the 10 fC that each period takes,
   and the offset moved by 12 to 60 uV a period (ss_cold, extracted stage,
   nominal and mismatch sample 1). In the track run at tt, vloc stayed
   near 0.29 V after the input stepped to 0.5 V, S1 and S3 saw 0.32 V of
   gate drive, and the error was still -243 uV ten periods later. XMRL is
   now 4/0.45 um: in a rerun of the ss_cold nominal wake-up with only that
   device changed in the extracted netlist, vloc sat 4 mV below VOUT and
   the period mean settled at -7 uV, with the in-period swing of VOUT - VIN
   unchanged near 290 uV. An lv NMOS of 0.3/3 um settled as well but
   passed the kick to VOUT and tripled that swing.

Hold capacitor left off its initial condition at ss_cold
   At ss_cold the benches' .ic on VIN did not hold through the operating
   point, and VIN started at 0.26 to 0.28 V instead of 0.35 or 0.5 V. The
   refresh at READY then moved VIN by up to 225 mV, VOUT overshot to
   0.6 V, the headroom block saw too little headroom and reset the
   sequencer. The benches now sample the reference onto the hold
   capacitor for the first 15 us, and the headroom replica's gate is
   filtered by 4 us.

Whole-circuit runs with trtol 7 and with trtol 1
   With trtol set back to 7 in the wakeup, track, supply and iin benches,
   two of 18 wake-ups and two of three ss_cold mismatch samples stopped
   with a too-small time step, at a CLK edge, at the refresh and during
   start-up. With trtol 1, however, a clean-clone run of .ci/run took
   about 28 CPU minutes for each ff_hot wake-up and 21 for each
   input-current run at tt, and had finished only 11 of about 37
   whole-circuit runs after 52 minutes, so it could not fit CI's two
   hours. The benches use trtol 7, and the stops are open.

Wake-up plot of the wrong run
   Once the power-on wake-up row added a second tt run of the wakeup bench,
   the plot script read the first wakeup.txt that it found, which was the
   run with EN tied to the supply. The Makefile now hands it the nominal
   run's folder.

First trial decided before the nulling stage had nulled itself
   `make trim-search` (ss_cold, VIN = 0.5 V, extracted stage) kept the MSB
   with a main offset of +6.6 mV at code 32, where code 12 or 13 was
   ideal, and ended at code 32 with 3.8 mV of offset; the -5.4 mV case
   found code 48 against an ideal of 47.8. Read from the saved nodes of an
   ss_cold wake-up: C_N was clamped to VREF_AUX only while EN was low,
   when VREF_AUX itself is near 0 V, so C_N started near 0 V and the
   stage's 50 nA OTA slewed it to VREF_AUX (0.33 V) over about four
   periods. In the first trial the preamp was still unbalanced (pa 0.50 V
   against pb 0.57 V), and NOUT went high whatever the input. Holding
   the clamp until the sequencer's enable rose did not help, because
   that enable rose at 26.7 us, with VREF_AUX still at 29 mV. C_N is now
   also clamped to VREF_AUX in phi1 of every period before the trials,
   so each phi2 starts within a few mV of the nulled value.

Stops after CLK edges that move rather than vanish
   In the clean-clone run of 3806fc3, 5 of the sign-off's 37 whole-circuit
   runs stopped with a too-small time step 0.01 to 11 us after a CLK edge,
   among them the nominal ss_cold and ff_hot wake-ups. 1e15 Ohm from every
   node to ground, now in the whole-circuit benches, had carried three
   ss_cold decks of the state before past their stops; in this state,
   10 fF on every node carried two of the new stops past their times but
   stopped the third at 52 us instead of 744 us. Changes of the tolerances
   or of the integration method move the stops to other runs. The cause
   is not found, and the rows that these runs feed stay open.

Supply step that moves VIN by 915.8 uV
   The supply bench's -120 mV step moved the held VIN by 59.9 uV in the
   first runs and by 915.8 uV in the clean-clone run of 3806fc3. The same
   bench with the schematic stage (`signoff sim ... supply --schematic`)
   reads 1084.6 uV, so the extracted stage is not the cause. Between the two
   figures the bench moved the step from 1.5 ms to 1.6 ms, from a falling to
   a rising CLK edge, so the step now falls in phi1, when S1 connects VIN to
   the preamp's gate. With the inner nodes saved, that gate (node inp) fell
   by 4 mV for the first 5 mV of the step while S1 was still open, so most
   of its capacitance goes to VDD: the preamp pair's hv PMOS devices have
   their bulk on VDD, and the pair's tail also fell by 37 mV. When S1
   closes, that charge is shared with the 10 pF hold capacitor, and VIN
   follows the supply by about 0.9% (1.08 mV for 120 mV). A pair in its own
   n-well tied to its tail would remove the path through the bulk, but the
   tail's 37 mV move would then couple through the same gate, so the tail
   source must stop following the supply as well.

   A pair with its well on its own tail lost its body effect and went into
   triode at VIN = 0.2 V (gm_1 of 3.8 uS at ff_hot). A pair whose well sat
   on vwell, a node held against VSS by an hv NMOS diode (0.3/12 um) fed
   from two strings of PBIAS units, cut the step to 82.7 uV extracted and
   113.7 uV on the schematic (supply bench, tt, step in phi1) and 30.8 uV
   with the step in phi2. Saved nodes showed the rest following the bias
   current, which falls with VDD and moved vwell by 4.7 mV, and the main
   amplifier's tail. But the extracted vwell wiring picked up the logic
   nets (swr 2.5 fF, vloc 5.4 fF), and the drawn stage's input current at
   70 C rose to 0.84 to 2.71 pA from about 0.05 pA, a tt wake-up read
   295 uV of VOUT ripple and 89.9 uV against the original reference. That
   version was not kept, and the row stays on the pending list.

Looser reltol in the wake-up deck
   With reltol of 1e-3 instead of 1e-4, a 60 us start of the tt wake-up
   took 63 s of analysis instead of 130 s, but the full wake-ups stopped
   with a too-small time step at all three corners (tt at 224 us, ss_cold
   at 38 us, ff_hot at 62 us, the last with trouble at en). The decks keep
   reltol of 1e-4.

A slower pump, and looser tolerances, against the stops
   A pump cycle costs 243 time points at tt on the pump's block bench, 70
   to 100 of them at each edge of the squaring chain (Q, Z and Y), whose
   edges take the step down to 0.25 ns. Ten times the load on Z and Y, or
   eight times on Q, left the count at 254 and 248 points, because a slower
   edge of the same shape needs as many points. Doubling the ring's
   capacitors to 340 fF halved the pump's frequency (49 kHz at tt, 28 kHz at
   ss_cold, 93 kHz at ff_hot) and cut the time points of a whole wake-up by
   35 to 40% (tt 32k instead of 51k, ff_hot 48k instead of 82k, ss_cold 23k
   instead of 33k), with VPUMP at 1.80 V at its lowest at ss_cold and VIN
   0.5 V and offsets close to the earlier ones (tt samples -17.4 to -22.5 uV).
   But 4 of the 8 ss_cold wake-ups at VIN 0.5 V stopped with a too-small
   time step (at 80 us to 1.27 ms). Two runs of that set, the nominal one
   and the slow supply ramp, had finished in the clean-clone run of
   3806fc3; the mismatch samples had not been run at VIN 0.5 V before. With
   vntol 1e-6 and abstol 1e-12 as well, two of those stops (at 80 and
   231 us) ran past their time in runs of 450 and 300 us, but the full set
   of eight stopped 5 times. Neither change was kept.
