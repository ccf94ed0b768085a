# azbuf

azbuf is an auto-zero-stabilized precision voltage buffer, a hard macro on IHP SG13G2 for a
wearable vital-signs chip. It copies a reference voltage held on a sampling capacitor to the
reference input of an ADC. The main path is a two-stage Miller amplifier with a thick-oxide PMOS
input pair, so the hold capacitor sees no gate tunnelling. A nulling stage, auto-zeroed at 15 kHz,
senses the input through a bootstrapped switch at a constant gate-source voltage and holds the
correction on a capacitor that drives a low-gm auxiliary pair of the main path. At each wake-up a
comparator and a 6-bit current DAC, run by a successive-approximation sequencer, remove most of the
main-path offset before the narrow stabilization loop takes over.

```
                  +------------------------ main_amp --------------------------+
 VIN (hold cap) --+--> INP  hv PMOS pair, tail from VPUMP -------+              |
                  |                                               +-> X1/X2 -> stage 2 -> OUT --+--> VOUT (20 pF)
       VOUT ------+--> INN  (unity feedback)                      |     ^                       |
                  |    AUXP/AUXN degenerated lv aux pair           trim_dac (6 b)               |
                  |          ^ VCM (hold)                              ^ TRIM[5:0]              |
                  |  +-------+-------------- null_stage --------------+   |                     |
                  +->| S1 / S3 bootstrapped lv NMOS, hv PMOS preamp   |   |                     |
       VOUT -------->| own aux pair, low-gm OTA -> C_M (phi1), C_N (phi2)|---+--> comparator --> azctl --> READY
                     +--------------------------------------------------+        (SAR, sequencer)
   bias (beta multiplier)   pump (ring oscillator, doubler -> VPUMP)   clkgen (phi1, phi2)
   por (supply detector and delay) -> headroom (nulling input's headroom) -> azctl enable
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | supply | ground |
| EN | input | high to run; low powers the macro down and clears the sequencer |
| CLK | input | 15 kHz auto-zero clock |
| VIN | input | the sampled reference on its hold capacitor of at least 10 pF |
| VOUT | output | the buffered reference; floats while EN is low |
| READY | output | rises two and a half clock periods after the trim, once VOUT has settled; refresh the hold capacitor after it rises |

Each wake-up moves the held reference on a 10 pF hold capacitor by 13.4 to 20.2 mV at tt, 14.4
to 20.5 mV at ss_cold and 11.5 to 17.9 mV at ff_hot, rising with VIN from 0.2 to 0.5 V (clean-clone
run of .ci/run on bdab56d), because the main input pair's source and well rise from ground with the
tail, and their gate charge lands on the hold capacitor. A smaller
hold capacitor moves it further. Before the pump change, at ss_cold with VIN at 0.5 V, 5 pF moved it by 41.3 mV, beyond the
top of the input range, and the trim ended at code 30 against 28 with 10 pF (offset -25.8 uV).
With 2 pF READY never rose. Every figure of this guide holds for 10 pF only. Refresh the
hold capacitor from the reference after READY rises and before you use VOUT. The benches sample the
reference onto the hold capacitor before EN and refresh it for about 7 us through 10 kOhm after
READY. The sequencer starts its trials only when the supply leaves the nulling input enough
headroom for the input voltage (about 1.03 V at ss_cold with VIN = 0.5 V), and it restarts if the
supply falls below that while the macro is awake.

## Blocks

Each block is one subcircuit in cells/, sized from the gm/ID tables that gmid/gmid.py generates
from the kit into build/gmid/. The tables are taken at W = 10 um, so narrow unit devices carry
less current than the table's current density gives (about half for the 1/4 um NMOS unit), and
their final sizes come from the block benches.

| Block | Function | Current at tt, 27 C (block bench) |
|---|---|---|
| bias | Beta multiplier on rhigh with start-up and power-down clamps, 1.9 pF on NBIAS against the kicks of the phase edges, VREF_AUX near 0.30 V. Every block loads PBIAS and NBIAS with gates only | 0.42 uA |
| por | Supply detector referenced to an lv NMOS's leakage, trip at 0.85 to 0.92 V, then a delay of 10 to 20 us | 6.9 nA |
| headroom | Copy of one nulling-preamp tail finger and its input device on VOUT; holds the sequencer until the copy carries 80% of its current | 0.39 uA |
| pump | Starved ring oscillator at 33 kHz (18 kHz at ss_cold, 63 kHz at ff_hot) with a start-up boost, plate drivers of its own devices and a cross-coupled hv doubler on 2 x 240 pF, VPUMP about 2.28 V with 161 mV of ripple | 5.99 uA with a 2.61 uA load |
| clkgen | Non-overlapping PH1 and PH2 with gaps of 27 ns (19 ns at ff_hot, 40 ns at ss_cold), each phase delayed by a short RC and a long-channel inverter, gated by EN | 0.04 uA |
| main_amp | hv PMOS pair 100/1 um from VPUMP, lv NMOS mirror, Miller stage whose load gate is low-passed from a bias copy of its own, degenerated lv auxiliary pair (alpha_m about 104 to 114) | 3.45 uA from VDD and 2.65 uA from VPUMP |
| trim_dac | 6-bit binary PMOS sources steered between X1 and X2, offset-binary, fed from an rppd-degenerated replica of the bias unit so that the step barely follows temperature | 0.50 uA |
| null_stage | hv PMOS preamp, degenerated own auxiliary pair, 50 nA OTA, S1 and S3 at a constant Vgs from a bootstrap fed by a local reservoir, NOUT reset in every trial, C_M of 2 pF and C_N of 10 pF | 0.65 uA |
| comparator | StrongARM with 0.5 pF input capacitors and a NAND SR latch | dynamic |
| azctl | Synchroniser, two self-null periods, six SAR trials, HOLD released at a phi2, READY after the loop settles | logic, run through d_cosim |

The headroom and trim_dac currents come from one short transient of bias, headroom and trim_dac
together at tt, which is not kept as a bench. The bias current follows the beta multiplier: 100 nA
a unit at tt, 63 nA at ss_cold and 184 nA at ff_hot.

## Results

Every whole-circuit figure below comes from the clean-clone run of .ci/run on commit bdab56d (empty
HOME, 8 cores), whose sign-off ended SIGNOFF OPEN: everything that failed is on the pending list,
so the buffer is not signed off. The run took 107.6 minutes and 803.9 CPU minutes. Rows marked sim
were run with `signoff sim` on b183a07, whose circuits and benches are those of bdab56d, and rows
marked 3806fc3 come from the clean-clone run of that commit and were not run again. Whole-circuit
figures are from the schematic of every block but null_stage, which is simulated extracted from its
layout; block-bench figures are schematic unless the row says extracted. Mismatch rows use
signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Residual offset, five mismatch samples (uV) | within +/-50 | -7.0 to -19.1 | -5.0 to -21.5 | -1.0 to -14.1 |
| Residual offset at VIN 0.2 and 0.5 V (uV) | within +/-50 | -9.3, -6.3 | -19.2, -21.8 | -3.3, -8.2 |
| Residual offset at VIN 0.35 V, nominal (uV) | within +/-50 | -11.9 | -21.4 | -5.9 |
| Offset after a wake-up with EN tied to the supply (uV) | within +/-50 | -11.8 | not a row | not a row |
| Offset after a 1 ms supply ramp, VIN 0.5 V (uV) | within +/-50 | not a row | -21.5 | not a row |
| Error after a full-range input step (uV) | within +/-50 | -14.2 | not a row | not a row |
| Wake-up to within 100 uV, refresh included (us) | under 1000 | 856.7 | 923.3 | 856.7 |
| VOUT against the original reference after the refresh, VIN 0.35 V (0.2 and 0.5 V) (uV) | within +/-50 | -10.7 (-3.0, -11.0) | -19.4 (-12.4, -39.5) | -8.3 (2.2, -19.7) |
| READY against the settled output, VIN 0.35 V (uV) | within +/-100 | -6.7 | -23.6 | -0.8 |
| VOUT excursion over the last ten periods, VIN 0.35 V (0.2 and 0.5 V) (uV) | at most 100 | 195 (223, 207) | 191 (187, 187) | 271 (408, 266) |
| Lowest VPUMP over the last ten periods (V) | at least 1.40 | 2.18 | 1.97 | 2.38 |
| Input current at 70 C, VIN 0.2, 0.35, 0.5 V (pA) | under 5 (stretch 1) | 0.175, 0.051, 0.093 | 0.203, 0.115, 0.051 | 0.026, 0.198, 0.395 |
| Supply current, active and powered down | under 20 uA and 100 nA | 11.2 uA, 96.3 nA | tt only | tt only |
| VIN's move for a 120 mV supply step (uV) | at most 50 | 916.4 | tt only | tt only |
| Phase margin in phi1 and phi2, 20 pF (deg), sim | at least 50 | 76.2, 76.2 | 80.0, 80.0 | 69.1, 69.1 |
| Main-path input noise at 50 kHz in phi2, a .noise estimate (nV/rtHz), sim | at most 60 | 44.0 | 54.4 | 36.9 |
| Bias and VPUMP start-up with every block that they feed, after the EN edge and after a 10 us supply ramp (us) | at most 50 | 18.7, 14.4 | 31.3, 30.7 | 12.5, 11.7 |
| Trim range (mV), 3806fc3 | at least 8 | 10.6 | 10.6 | 10.9 |
| Trim drift margin at 70 C for a trim made at 0 C (steps), 3806fc3 | at least 1 | 1.12 | 1.20 | 1.13 |
| Nulling stage's own auxiliary range over alpha_n times its 6-sigma offset, 3806fc3 | at least 1 | 1.39 | 1.08 | 1.66 |
| Headroom release at VIN = 0.5 V (V), 3806fc3 | at most 1.07 | 0.941 | 1.033 | 0.860 |
| Input current of the drawn stage alone at 70 C, VIN 0.2, 0.35, 0.5 V (pA), extracted, 3806fc3 | under 5 | 0.120, 0.032, 0.083 | 0.345, 0.279, 0.117 | 0.044, 0.066, 0.210 |
| Sequencer outputs unknown after reset in Icarus, 52 samples of 10 bits | 0 | 0 (RTL) | not a row | not a row |

The powered-down current of 96.3 nA lies close to its limit. Before the pump's flying capacitors
grew from 80 to 240 pF it read 42.3 nA, and the extra current has not been traced yet.

In phi1 the nulling stage adds its own noise through the auxiliary pair, so the buffer's noise is
higher in that phase. It is not given here.

The input current comes from a steady-state run of every block but the sequencer, whose outputs
come from kit buffers: the bench releases the loop at the start of the third phi2 with the trim at
mid-scale, holds VIN on its reference until 7.25 periods, and reads the droop of the 10 pF hold
capacitor over ten periods from 7.75 periods, at the same phase, with abstol of 1e-15 and vntol of
1e-8 in that window. VOUT lay within 18 uV of VIN over the window at every corner before the
pump change, and within 8.6 uV at tt and 17.8 uV at ff_hot with VIN 0.5 V on b183a07. A 2 pA
bench sink at tt and VIN 0.35 V read 1.990 pA more on b183a07 (-0.051 and 1.939 pA), the case that
tests/test_iin_known_answer.py runs.

The VOUT excursion misses its limit everywhere. The supply step read 915.8 uV before the pump
change (1084.6 uV with the schematic stage), because the step falls in phi1, when the preamp's
gate, whose bulk is on VDD, shares its charge with the hold capacitor through S1. Both rows are on
the pending list with what is known of their causes.

No run of .ci/run finished between 3806fc3 (538.9 CPU minutes) and bdab56d, because the
whole-circuit runs took 20 to over 40 CPU minutes each and CI ran past its two hours. With the
slower pump and the 0.25 us step limit, none of the 37 whole-circuit runs of bdab56d stopped. With
up to ten runs sharing 8 cores a wake-up took 14.6 CPU minutes on average at ss_cold, 18.7 at tt
and 24.5 at ff_hot, against budgets of 5 and 8.
After the sign-off, `make test` prints the simulator's analysis time of each kind of
run (doc/run_times.py).

`make trim-search` (outside CI; ss_cold, VIN 0.5 V) wrote doc/trim_search.txt: with a series source
of -6 mV at one main input gate the search ended at code 47 for an ideal of 47.75 (-31.1 uV), and
with +6 mV at code 11 for an ideal of 12.53 (-33.8 uV), 1.5 steps off, which the auxiliary range
still covers.

`make crossings` (outside CI) wrote doc/crossings.txt: the wake-ups at ss_cold, ff_hot with 1.08 V,
ss with bcs passives and ff with wcs passives, at VIN 0.2 and 0.5 V, all finished with offsets of
-6.6 to -40.5 uV, and VOUT moved by 172 to 384 uV over their last ten periods; the block benches
ran at the same corners without a trial or decision error.

![VOUT - VIN during the nominal wake-up at tt, from signoff's deck of b183a07](doc/wakeup_tt.png)

## Nulling stage layout

The nulling stage is drawn by layout/null_stage.py from the kit's device cells and standard cells,
130.1 um by 187.3 um (24,365 um2). The preamp pair is one 32-finger ABBA array, the OTA pair a
4-finger ABBA device and the loads cross-quads. S1 and S3 share one drain on the input node, with
their gate lines and drivers mirrored, and the C_M and C_N switches are mirrored about their shared
comparator switches. C_N (10 pF) is four MIM units, because one unit may not exceed the kit's
largest MIM, so C_M (2 pF) sits beside the C_N array rather than against it. `signoff run
signoff/null_stage.toml` checks it with the kit's KLayout DRC, Magic and netgen LVS, extracts its
capacitance (946.1 fF of wiring) and runs its input-current row on the extracted netlist. In every
whole-circuit bench the stage is simulated extracted.

![The nulling stage](doc/null_stage_layout.png)

## Capacitor area

`python3 doc/cap_area.py` reads the netlists and prints the MIM area of each block:

| Block | MIM area (um2) |
|---|---|
| pump | 347,474 |
| null_stage | 8,920 |
| main_amp | 7,696 |
| bias | 1,428 |
| clkgen | 1,386 |
| headroom | 1,332 |
| comparator | 670 |
| por | 641 |
| whole macro | 369,546 |

The pump's two 240 pF flying capacitors and its 36 pF reservoir hold 94% of the macro's MIM. They
are large because the ring runs at 33 kHz, three times slower than its first version, which keeps
the CPU time of the whole-circuit runs within reach. At 98 kHz, flying capacitors smaller than
80 pF missed the start-up row or the VPUMP headroom at ss_cold (see the design failures).

## Sampled noise of the nulling stage

ngspice has no periodic noise analysis, so the noise that the nulling stage samples onto C_N in
every phi2 is an estimate from .noise of the stage in each phase (benches/blocks/null_noise.sp, on
the schematic). It gives 20 to 25 uV rms a period referred to the input, 16 to 19 uV rms a period
at VOUT, and 7.5 to 8.9 uV rms on the ten-period mean that the offset row averages, over tt,
ss_cold and ff_hot. No transient shows this noise, because the devices are silent in a transient.

## Sign-off

The project needs `signoff`, the project's sign-off command, installed on the machine. It runs the
benches at the typical, slow-cold and fast-hot corners, with a short fixed-seed mismatch run where
the specification asks for one, and holds each figure to its limit. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Commands

On a fresh machine with the SG13G2 kit, ngspice, Icarus Verilog, KLayout's Python ($PYTHON_EXE)
and signoff installed, run the wake-up at the typical corner and plot VOUT - VIN into
doc/wakeup_tt.png:

```
python3 -m pip install numpy matplotlib gdstk && make wakeup-plot
```

Run the tests, which end with the whole sign-off:

```
python3 -m pip install numpy pytest gdstk && make test
```

`make test` builds the gm/ID tables, the sequencer and the nulling stage's GDS from source, and runs
the project's own tests in tests/ (the measurement scripts, the measurements inside the startup,
noise, power-on reset, headroom and nulling-noise decks, the capacitor-area report, the sequencer's
reset test, and the known-answer check of the input-current bench) at the same time as `signoff run` on
signoff/azbuf.toml and signoff/null_stage.toml. It fails if any of them fails, and .ci/run prints
the CPU time of the whole run at its end.

Two longer records run outside CI, and write their results into doc/:

| Command | Record |
|---|---|
| `make crossings` | block benches and wake-ups at ss_cold, ff_hot with 1.08 V, ss with bcs passives and ff with wcs passives, into doc/crossings.txt |
| `make trim-search` | wake-ups at ss_cold with a main offset of +6 and -6 mV, and whether the final code lies within one step of the ideal, into doc/trim_search.txt |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and azbuf_core.spice and azbuf.spice, which connect them |
| rtl/ | the wake-up sequencer azctl in SystemVerilog and its co-simulation shell |
| layout/ | null_stage.py, the gdstk script that draws the nulling stage from the kit's cells |
| benches/ | the ngspice decks of the sign-off, measure.py, which turns their waveforms into figures, trim_search.py, and logic_reset.py with its testbench in logic/, the sequencer's reset test in Icarus |
| benches/blocks/ | block benches, some of them sign-off rows |
| gmid/ | gmid.py, which generates the gm/ID tables into build/gmid/ from the kit |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures, the plots, the capacitor-area report and the run records |
| tests/ | known-answer tests of the measurement code, of the in-deck measurements and of the input-current bench; cases/ holds test inputs and faults/ the planted faults |
