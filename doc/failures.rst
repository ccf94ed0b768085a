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

Simulator stops at the plate-drive gate
   Whole-circuit runs still stopped with 'timestep too small' as the ring's
   slow edge passed through the squaring stages. A pump-only deck stopped
   the same way at 349 us at tt, with the trouble at EN, an input of the
   NAND that gated the plate drive. The NAND was replaced by an inverter,
   because the parked ring already holds the plates still in power-down,
   and 20 fF of cap_cmim was placed on the first squaring stage's output.
   Pump-only runs of 2.1 ms then passed at all three corners.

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
   bench keeps reltol of 1e-5 with trtol of 7, and the known-answer test
   runs under its own configuration with three times the time-out.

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

Wake-up plot of the wrong run
   Once the power-on wake-up row added a second tt run of the wakeup bench,
   the plot script read the first wakeup.txt that it found, which was the
   run with EN tied to the supply. The Makefile now hands it the nominal
   run's folder.
