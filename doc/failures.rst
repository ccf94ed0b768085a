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
   a 2.4 pF capacitor and faded out by a half-unit sink, runs the ring up to
   twice as fast for the first few tens of microseconds. VPUMP now settles in
   40.4 us at ss_cold.

Pump too costly to simulate
   At 264 kHz the pump took about 180 time points a cycle and about 90% of
   the CPU time of a whole-circuit run. It now runs at 98 kHz at tt with
   80 pF flying capacitors and a 36 pF reservoir, about 199 pF of cap_cmim in
   all. A 2.1 ms run of bias and pump takes 81 CPU seconds at tt.

Simulator stops in the pump
   'timestep too small' appeared during plate transitions, once at a bare
   ring source node with almost no capacitance. 20 fF on each ring source
   node and 5 kOhm rppd in series with each plate driver removed every stop
   seen in 2.1 ms runs at the three corners. The cause is not proven gone.

Benches
-------

Noise bench read no figure
   A single-point noise sweep gives a scalar, which ngspice cannot index,
   and the plot names shift after a second analysis. The bench now sweeps
   three points around 50 kHz and reads the middle one from the named plot.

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
