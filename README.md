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

Each wake-up moves the held reference on a 10 pF hold capacitor by 16 to 18 mV at tt, and by
14.5 mV (VIN 0.2 V) to 20.6 mV (VIN 0.5 V) at ss_cold in `signoff sim` wake-ups of the present
design, because the main input pair's source and well rise from ground with the tail, and their
gate charge lands on the hold capacitor. ff_hot was not run again on the present design. A smaller
hold capacitor moves it further. At ss_cold with VIN at 0.5 V, 5 pF moved it by 41.3 mV, beyond the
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
| pump | Starved ring oscillator at 98 kHz, plate drivers of its own devices and a cross-coupled hv doubler on 2 x 80 pF, VPUMP about 2.27 V | 6.08 uA with a 2.59 uA load |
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

Every figure below comes from one clean-clone run of .ci/run on commit 3806fc3 (empty HOME, 8
cores), whose sign-off ended SIGNOFF OPEN: everything that failed is on the pending list, so the
buffer is not signed off. Since then the bias has a decoupling capacitor on NBIAS, the main
amplifier's output load is fed from a bias copy of its own, the pump's boost fades more slowly, the
clock generator's phase gaps are 19 to 40 ns instead of 124 to 298 ns, and the input-current bench
runs in steady state.
The rows marked sim were run again with `signoff sim` at each corner, with the extracted nulling
stage, the input current on the present design and the others before the shorter phase gaps, and
the other rows were not. Whole-circuit figures are from the
schematic of every block but null_stage, which is simulated extracted from its layout; block-bench
figures are schematic unless the row says extracted. Mismatch rows use signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Residual offset, five mismatch samples (uV) | within +/-50 | -15.8 to -21.1, sample 2 stopped | -24.1 to -30.3, sample 5 stopped | -8.0 to -11.9, sample 3 stopped |
| Residual offset at VIN 0.2 and 0.5 V (uV) | within +/-50 | -13.8, -12.8 | -40.5, -32.5 | -6.2, -11.9 |
| Residual offset at VIN 0.35 V, nominal (uV) | within +/-50 | -17.4 | stopped at 400.3 us | stopped at 866.8 us |
| Offset after a wake-up with EN tied to the supply (uV) | within +/-50 | -17.4 | not a row | not a row |
| Offset after a 1 ms supply ramp, VIN 0.5 V (uV) | within +/-50 | not a row | -32.3 | not a row |
| Error after a full-range input step (uV) | within +/-50 | -20.6 | not a row | not a row |
| Wake-up to within 100 uV, refresh included (us) | under 1000 | 856.7 | 856.7 to 990.0 over the runs with EN at 20 us | 856.7 |
| VOUT against the original reference after the refresh (uV) | within +/-50 | -21.7 | -28.7 and -48.9 at VIN 0.2 and 0.5 V | -0.3 and -24.2 at VIN 0.2 and 0.5 V |
| READY against the settled output (uV) | within +/-100 | -7.3 | -4.4 to -73.3 over the other runs | -0.8 to -2.5 |
| VOUT excursion over the last ten periods (uV) | at most 100 | 183 | 171 to 256 | 234 to 437 |
| Lowest VPUMP over the last ten periods (V) | at least 1.40 | 2.19 | 1.96 to 2.00 | 2.36 to 2.39 |
| Input current at 70 C, VIN 0.2, 0.35, 0.5 V (pA), sim | under 5 (stretch 1) | 0.025, 0.096, 0.235 | 0.193, 0.104, 0.064 | 0.071, 0.239, 0.433 |
| Supply current, active and powered down, sim | under 20 uA and 100 nA | 11.3 uA, 42.3 nA | tt only | tt only |
| VIN's move for a 120 mV supply step (uV), sim | at most 50 | 916.5 | tt only | tt only |
| Phase margin in phi1 and phi2, 20 pF (deg), sim | at least 50 | 76.2, 76.2 | 80.0, 80.0 | 69.1, 69.1 |
| Main-path input noise at 50 kHz in phi2, a .noise estimate (nV/rtHz), sim | at most 60 | 44.0 | 54.4 | 36.9 |
| Bias and VPUMP start-up with every block that they feed, after the EN edge and after a 10 us supply ramp (us), sim | at most 50 | 14.6, 11.6 | 32.5, 33.6 | 8.0, 5.5 |
| Trim range (mV) | at least 8 | 10.6 | 10.6 | 10.9 |
| Trim drift margin at 70 C for a trim made at 0 C (steps) | at least 1 | 1.12 | 1.20 | 1.13 |
| Nulling stage's own auxiliary range over alpha_n times its 6-sigma offset | at least 1 | 1.39 | 1.08 | 1.66 |
| Headroom release at VIN = 0.5 V (V) | at most 1.07 | 0.941 | 1.033 | 0.860 |
| Input current of the drawn stage alone at 70 C, VIN 0.2, 0.35, 0.5 V (pA), extracted | under 5 | 0.120, 0.032, 0.083 | 0.345, 0.279, 0.117 | 0.044, 0.066, 0.210 |
| Sequencer outputs unknown after reset in Icarus, 52 samples of 10 bits | 0 | 0 (`signoff sim ... logic`, RTL) | not a row | not a row |

In phi1 the nulling stage adds its own noise through the auxiliary pair, so the buffer's noise is
higher in that phase. It is not given here.

The input current comes from a steady-state run of every block but the sequencer, whose outputs
come from kit buffers: the bench releases the loop at the start of the third phi2 with the trim at
mid-scale, holds VIN on its reference until 7.25 periods, and reads the droop of the 10 pF hold
capacitor over ten periods from 7.75 periods, at the same phase, with abstol of 1e-15 and vntol of
1e-8 in that window. VOUT lies within 18 uV of VIN over the window at every corner. At tt the
three figures agree within 0.003 pA with those of the earlier bench, which ran a whole wake-up
first. With the longer phase gaps, a 2 pA bench sink at tt and VIN 0.35 V read 1.99 pA more, the
case that tests/test_iin_known_answer.py runs.

Five of the 37 whole-circuit runs stopped with a too-small time step just after a CLK edge, so the
offset, wake-up, refresh, headroom, READY and ripple rows give no value at some corners and stay
open. The same run took 538.9 CPU minutes (81.8 minutes on 8 cores), against a budget of 200. The
VOUT excursion misses its limit everywhere. The supply step reads 915.8 uV (1084.6 uV with the
schematic stage, from `signoff sim ... supply --schematic`), because the step falls in phi1, when
the preamp's gate, whose bulk is on VDD, shares its charge with the hold capacitor through S1. Both
rows are on the pending list with what is known of their causes. The 75
project tests passed in the same run, the nulling stage's DRC and LVS passed, and its sign-off ended
SIGNOFF PASS.

A later clean-clone run of .ci/run on 42f5428 tried a cascoded main tail, VSS shields beside VOUT in
the drawn stage and the input-current bench at the wake-up's tolerances. It read 41.9 to 214.3 uV of
VOUT excursion over the nominal wake-ups, but the phase-margin rows gave no value at ff_hot, six runs
stopped with a too-small time step (one of them a block bench that had passed) and it took 600.8 CPU
minutes, so those changes were taken out again and the figures above still stand. The design failures
give the details. A clean-clone run of .ci/run on 1c85006, on a machine where a wake-up took about
three times the CPU time of those runs, was stopped after 71 minutes, because its tt and ff_hot
mismatch wake-ups ran into their 40-minute time-out. A clean-clone run on 9821cfc, with the shorter
phase gaps and the steady-state input-current bench, was stopped after 55 minutes for the same
reason: tt sample 1 read -15.1 uV (2302 CPU-s), ss_cold samples 1 and 4 read -21.3 and -5.4 uV,
ss_cold samples 2, 3 and 5 stopped with a too-small time step at 105.6, 1220.7 and 1335.0 us, and tt
samples 2 to 5 ran into the time-out with ten simulations sharing 8 cores. In a clean-clone run on
b398b89, whose sign-off leaves three cores to the other two jobs, the five tt samples finished in
1254 to 1588 CPU-s each and read -15.1, -19.2, -7.1, -9.3 and -8.1 uV, all 92 project tests passed,
and ss_cold sample 2 stopped again at 105.6 us. That run was still going when these figures were
taken, so the present design has no full sign-off run. After the sign-off, `make test` prints the simulator's analysis time of each kind of
run (doc/run_times.py).

`make trim-search` (outside CI; ss_cold, VIN 0.5 V) wrote doc/trim_search.txt: with a series source
of -6 mV at one main input gate the search ended at code 47 for an ideal of 47.75 (-31.1 uV), and
with +6 mV at code 11 for an ideal of 12.53 (-33.8 uV), 1.5 steps off, which the auxiliary range
still covers.

`make crossings` (outside CI) wrote doc/crossings.txt: the wake-ups at ss_cold, ff_hot with 1.08 V,
ss with bcs passives and ff with wcs passives, at VIN 0.2 and 0.5 V, all finished with offsets of
-6.6 to -40.5 uV, and VOUT moved by 172 to 384 uV over their last ten periods; the block benches
ran at the same corners without a trial or decision error.

![VOUT - VIN during the nominal wake-up at tt, from the clean-clone run](doc/wakeup_tt.png)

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
| pump | 133,517 |
| null_stage | 8,920 |
| main_amp | 7,696 |
| bias | 1,428 |
| clkgen | 1,386 |
| headroom | 1,332 |
| comparator | 670 |
| por | 641 |
| whole macro | 155,589 |

The pump's two 80 pF flying capacitors and its 36 pF reservoir hold 86% of the macro's MIM.
Smaller ones missed the start-up row or the VPUMP headroom at ss_cold (see the design failures).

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
