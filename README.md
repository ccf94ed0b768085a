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
| VIN | input | the sampled reference on its hold capacitor |
| VOUT | output | the buffered reference; floats while EN is low |
| READY | output | rises two and a half clock periods after the trim, once VOUT has settled; refresh the hold capacitor after it rises |

Each wake-up moves the held reference by 16 to 18 mV, because the main input pair's source and
well rise from ground with the tail, and their gate charge lands on the hold capacitor. Refresh the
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
| bias | Beta multiplier on rhigh with start-up, power-down clamps, VREF_AUX near 0.30 V | 0.42 uA |
| por | Supply detector referenced to an lv NMOS's leakage, trip at 0.85 to 0.92 V, then a delay of 10 to 20 us | 6.9 nA |
| headroom | Copy of one nulling-preamp tail finger and its input device on VOUT; holds the sequencer until the copy carries 80% of its current | 0.39 uA |
| pump | Starved ring oscillator at 98 kHz, plate drivers of its own devices and a cross-coupled hv doubler on 2 x 80 pF, VPUMP about 2.27 V | 6.08 uA with a 2.59 uA load |
| clkgen | Non-overlapping PH1 and PH2 with gaps of 199 ns, each phase delayed by an RC and a long-channel inverter, gated by EN | 0.05 uA |
| main_amp | hv PMOS pair 100/1 um from VPUMP, lv NMOS mirror, Miller stage, degenerated lv auxiliary pair (alpha_m about 104 to 114) | 3.33 uA from VDD and 2.65 uA from VPUMP |
| trim_dac | 6-bit binary PMOS sources steered between X1 and X2, offset-binary, fed from an rppd-degenerated replica of the bias unit so that the step barely follows temperature | 0.50 uA |
| null_stage | hv PMOS preamp, degenerated own auxiliary pair, 50 nA OTA, S1 and S3 at a constant Vgs from a bootstrap fed by a local reservoir, NOUT reset in every trial, C_M of 2 pF and C_N of 10 pF | 0.65 uA |
| comparator | StrongARM with 0.5 pF input capacitors and a NAND SR latch | dynamic |
| azctl | Synchroniser, two self-null periods, six SAR trials, HOLD released at a phi2, READY after the loop settles | logic, run through d_cosim |

The headroom and trim_dac currents come from one short transient of bias, headroom and trim_dac
together at tt, which is not kept as a bench. The bias current follows the beta multiplier: 100 nA
a unit at tt, 63 nA at ss_cold and 184 nA at ff_hot.

## Results

Every figure below comes from the schematic, simulated in ngspice with the kit's models. No
layout is drawn yet, so no figure is extracted. The figures come from one run of `.ci/run` on a
clean clone of commit 8c62ab6 with an empty HOME (called the CI run below). It took 101 minutes
on eight cores and ended SIGNOFF OPEN, with every failed item on the pending list. Mismatch rows
use the kit's mismatch models with signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Residual offset, five mismatch samples (uV) | within +/-50 | -2.6 to -14.0 | -5.3 to -13.5 (four samples) | -7.1 to -22.0 |
| Residual offset without mismatch, VIN 0.35 V (uV) | within +/-50 | -10.2 | +1.6 | -17.9 |
| Residual offset at VIN 0.2 and 0.5 V (uV) | within +/-50 | -2.6, -6.8 | +4.4, -4.7 | -25.3, -19.6 |
| Offset after a wake-up with EN tied to the ramping supply (uV) | within +/-50 | -4.7 | tt only | tt only |
| Wake-up to within 100 uV (us) | under 1000 | 713 | 780 | 713 |
| VOUT minus the original reference, hold capacitor refreshed at READY (uV) | within +/-50 | 1.7 | 29.5 | -9.0 |
| Lowest VPUMP over the last ten periods (V) | at least 1.40 | 2.20 | 1.98 | 2.40 |
| Input current at 70 C, VIN 0.2, 0.35 and 0.5 V (pA) | under 5 (stretch 1) | 0.072, 0.121, 0.187 | 0.149, 0.078, 0.064 | see below, 0.023 |
| Tracking after a 0.2 V to 0.5 V step in phi1 (uV) | within +/-50 | -6.8 | tt only | tt only |
| Supply current, active and powered down | under 20 uA and 100 nA | 10.30 uA, 38.4 nA | tt only | tt only |
| Phase margin in phi1 and phi2 (deg) | at least 50 | 74.9, 75.3 | 80.3, 80.3 | 67.5, 68.0 |
| The same at VIN 0.5 V with VPUMP at 1.98 V (deg) | at least 50 | 74.8, 75.2 | 79.8, 80.2 | 67.3, 67.7 |
| Input noise at 50 kHz, a .noise estimate (nV/rtHz) | at most 60 | 43.8 | 53.7 | 37.3 |
| The same at VIN 0.5 V with VPUMP at 1.98 V (nV/rtHz) | at most 60 | 43.7 | 53.5 | 37.3 |
| Trim range (mV) | at least 8 | 9.95 | 8.93 | 12.46 |
| Bias and VPUMP start-up (us) | under 50 | 15.8 | 40.7 | 8.9 |
| Power-on reset, supply at which the enable rises on a 1 ms ramp (V) | 0.75 to 1.05 | 0.891 | 0.936 | 0.875 |
| Power-on reset, release after a 10 us ramp (us) | under 50 | 9.1 | 16.2 | 6.4 |

The first ss_cold mismatch sample stopped with 'timestep too small' at 448 us, so it gives no
offset. The input-current runs at ff_hot and 0.2 and 0.35 V did not finish within their 35-minute
time-out. Both rows are on the pending list. In the same CI run, the known-answer test of the iin
bench passed. The main auxiliary pair's correction range, which the trim bench prints in the same CI
run, is 1.35 mV at tt, 1.53 mV at ss_cold and 1.20 mV at ff_hot, at least three trim steps as the
design review asks.

The wake-up at tt takes the six trials from 247 us to 680 us after EN, with SENSE low until the
first trial and HOLD released at the start of a phi2. READY rises at 680 us. VOUT moves by about
490 uV at the phase edges (vout_ripple_uv), so the wake-up time is taken on the output averaged
over each clock period. The wake-up moves VIN itself by 16.3 mV at tt (vin_shift_uv) before the
bench refreshes the hold capacitor; after the refresh, VOUT lies 1.7 uV from the original reference.

A 2.1 ms whole-circuit run takes about 13 CPU minutes at tt and 21 at ff_hot on this machine,
against a budget of 6. The CI run used 718 CPU minutes in all. The pump's 98 kHz oscillator
costs 80% of the run time. The attempts to cut it are in the design failures, under Benches, and
the row is on the pending list. The input-current runs, with their tight tolerances, take 23 to
over 35 minutes each on a loaded machine.

The plot below is the nominal wake-up at tt from `make wakeup-plot` (offset -10.2 uV, settled
713 us after EN). The spikes are the phase edges, and the steps between 0.33 and 0.68 ms are the
trim trials.

![VOUT - VIN during a wake-up at tt](doc/wakeup_tt.png)

Rows that are not met, and parts of the specification that are not built, are listed in
signoff/pending, which `signoff run` prints.

## Nulling stage layout

The nulling stage is drawn by layout/null_stage.py from the kit's device cells and standard cells,
127.6 um by 187.3 um (23,897 um2). The preamp pair is one 32-finger ABBA array, the OTA pair a
4-finger ABBA device and the loads cross-quads. S1 and S3 share one drain on the input node, with
their gate lines and drivers mirrored, and the C_M and C_N switches are mirrored about their shared
comparator switches. C_N (10 pF) is four MIM units, because one unit may not exceed the kit's
largest MIM, so C_M (2 pF) sits beside the C_N array rather than against it. `signoff run
signoff/null_stage.toml` checks it with the kit's KLayout DRC, Magic and netgen LVS, extracts its
capacitance (917.5 fF of wiring) and runs its input-current row on the extracted netlist. In every
whole-circuit bench the stage is simulated extracted.

![The nulling stage](doc/null_stage_layout.png)

## Capacitor area

`python3 doc/cap_area.py` reads the netlists and prints the MIM area of each block:

| Block | MIM area (um2) |
|---|---|
| pump | 133,517 |
| null_stage | 8,920 |
| main_amp | 7,696 |
| clkgen | 1,386 |
| headroom | 1,332 |
| comparator | 670 |
| por | 641 |
| bias | 132 |
| whole macro | 154,293 |

The pump's two 80 pF flying capacitors and its 36 pF reservoir hold 87% of the macro's MIM.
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
noise, power-on reset, headroom and nulling-noise decks, the capacitor-area report, and the
known-answer check of the input-current bench) at the same time as `signoff run` on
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
| benches/ | the ngspice decks of the sign-off, measure.py, which turns their waveforms into figures, and trim_search.py |
| benches/blocks/ | block benches, some of them sign-off rows |
| gmid/ | gmid.py, which generates the gm/ID tables into build/gmid/ from the kit |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures, the plots, the capacitor-area report and the run records |
| tests/ | known-answer tests of the measurement code, of the in-deck measurements and of the input-current bench; cases/ holds test inputs and faults/ the planted faults |
