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
       VOUT -------->| own aux pair, low-gm OTA -> C_M (phi1), C_N (phi2)|---+--> comparator --> azctl
                     +--------------------------------------------------+        (SAR, sequencer)
   bias (beta multiplier)   pump (ring oscillator, doubler -> VPUMP)   clkgen (phi1, phi2)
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

## Blocks

Each block is one subcircuit in cells/, sized from the gm/ID tables that gmid/gmid.py generates
from the kit into build/gmid/. The tables are taken at W = 10 um, so narrow unit devices carry
less current than the table's current density gives (about half for the 1/4 um NMOS unit), and
their final sizes come from the block benches.

| Block | Function | Current at tt, 27 C (block bench) |
|---|---|---|
| bias | Beta multiplier on rhigh with start-up, power-down clamps, VREF_AUX near 0.30 V | 0.42 uA |
| pump | Starved ring oscillator at 98 kHz and a cross-coupled hv doubler on 2 x 80 pF, VPUMP about 2.27 V | 5.95 uA with a 2.59 uA load |
| clkgen | Non-overlapping PH1 and PH2 with gaps of 204 ns, gated by EN | 0.05 uA |
| main_amp | hv PMOS pair 100/1 um from VPUMP, lv NMOS mirror, Miller stage, degenerated lv auxiliary pair (alpha_m about 104 to 114) | 3.33 uA from VDD and 2.65 uA from VPUMP |
| trim_dac | 6-bit binary PMOS sources steered between X1 and X2, offset-binary | 0.30 uA |
| null_stage | hv PMOS preamp, degenerated own auxiliary pair, 50 nA OTA, S1 and S3 at a constant Vgs, C_M and C_N of 2 pF | 0.65 uA |
| comparator | StrongARM with 0.5 pF input capacitors and a NAND SR latch | dynamic |
| azctl | Synchroniser, two self-null periods, six SAR trials, HOLD released at a phi2 | logic, run through d_cosim |

The bias current follows the beta multiplier: 100 nA a unit at tt, 63 nA at ss_cold and 184 nA at
ff_hot.

## Results

Every figure below comes from the schematic, simulated in ngspice with the kit's models. No
layout is drawn yet, so no figure is extracted. The whole-circuit figures come from one `signoff run
signoff/azbuf.toml` on a clean clone of commit ef21846, stopped before its end (called the CI run
below); the short-bench
figures come from `signoff sim signoff/azbuf.toml BENCH --corner C` on the same netlists. Mismatch
rows use the kit's mismatch models with signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Residual offset, five mismatch samples | within +/-50 uV | -3.2 to -12.9 | not measured | -9.2 to -22.1 | CI run, wakeup bench |
| Residual offset without mismatch | within +/-50 uV | -10.8 | not measured | -18.0 | CI run, wakeup bench |
| Offset at VIN of 0.5 V | within +/-50 uV | -7.5 | not measured | see note | CI run, wakeup bench |
| Wake-up to within 100 uV | under 1000 us | 580 to 780 | not measured | 713 | CI run, wakeup bench |
| Input current at 70 C, VIN 0.2, 0.35, 0.5 V | under 5 pA (stretch 1 pA) | 0.072, 0.097, 0.122 | not measured | not measured | CI run with the time-out of 75 minutes it had then |
| Tracking after a 0.2 V to 0.5 V step in phi1 | within +/-50 uV | -7.2 | tt only | tt only | CI run, track bench |
| Supply current, active and powered down | under 20 uA and 100 nA | 10.3 uA, 31.5 nA | tt only | tt only | CI run, supply bench |
| Phase margin, phi1 and phi2 | at least 50 deg | 74.9, 75.3 | 80.3, 80.3 | 67.5, 68.0 | `signoff sim ... pm` |
| Input noise at 50 kHz | at most 60 nV/rtHz | 43.8 | 53.7 | 37.3 | `signoff sim ... noise`, a .noise estimate |
| Trim range | at least 8 mV | 9.95 | 8.93 | 12.46 | `signoff sim ... trim` |
| Main auxiliary pair's correction range | at least three trim steps (design review R4) | 1.35 mV | 1.53 mV | 1.20 mV | `signoff sim ... trim` |
| Bias and VPUMP start-up | under 50 us | 15.8 | 40.4 | 8.8 | `signoff sim ... startup` |

At ss_cold every whole-circuit run stopped with 'timestep too small' between 0.17 and 1.9 ms, so
the rows of the whole circuit are not measured there. The run at tt and 0.2 V stopped the same way
at 0.93 ms. At ff_hot the runs at 0.2 V and 0.5 V were not finished when these figures were taken.
The input-current runs need about 40 CPU minutes each with the tolerances that a picoampere
measurement needs. The CI run above still allowed 75 minutes, and the committed configuration
stops them at 30 minutes to keep CI within two hours, so the row stays on the pending list. The
test that checks the bench against a known 2 pA sink read -0.097 pA without the sink and 1.888 pA
with it, a difference of 1.985 pA.

The wake-up at tt takes the six trials from 247 us to 680 us after EN, with SENSE low until the
first trial and HOLD released at the start of a phi2. VOUT moves by about 330 uV at the phase
edges (vout_ripple_uv), so the wake-up time is taken on the output averaged over each clock period.
The wake-up moves VIN itself by 16.6 mV at tt, far more than the 50 uV allowed. The charge comes
from the gate of the main input pair when its tail rises, and the fix is on the pending list.

A 2.1 ms whole-circuit run takes about 13 CPU minutes at tt and 21 at ff_hot on this machine,
against a budget of 6. Most of the time points come from the pump's 98 kHz oscillator.

The plot below is the nominal wake-up at tt from `make wakeup-plot` (offset -10.8 uV, settled
713 us after EN). The spikes are the phase edges, and the steps between 0.33 and 0.68 ms are the
trim trials.

![VOUT - VIN during a wake-up at tt](doc/wakeup_tt.png)

Rows that are not met, and parts of the specification that are not built, are listed in
signoff/pending, which `signoff run` prints.

## Sign-off

The project needs `signoff`, the project's sign-off command, installed on the machine. It runs the
benches at the typical, slow-cold and fast-hot corners, with a short fixed-seed mismatch run where
the specification asks for one, and holds each figure to its limit. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Commands

On a fresh machine with the SG13G2 kit, ngspice, Icarus Verilog and signoff installed, run the
wake-up at the typical corner and plot VOUT - VIN into doc/wakeup_tt.png:

```
python3 -m pip install numpy matplotlib && make wakeup-plot
```

Run the tests, which end with the whole sign-off:

```
python3 -m pip install numpy pytest && make test
```

`make test` builds the gm/ID tables and the sequencer from source, runs the project's own tests in
tests/ (the measurement scripts, and the known-answer check of the input-current bench), and then
runs `signoff run signoff/azbuf.toml`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and azbuf_core.spice and azbuf.spice, which connect them |
| rtl/ | the wake-up sequencer azctl in SystemVerilog and its co-simulation shell |
| benches/ | the ngspice decks of the sign-off and measure.py, which turns their waveforms into figures |
| benches/blocks/ | block benches used while designing |
| gmid/ | gmid.py, which generates the gm/ID tables into build/gmid/ from the kit |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, the design failures, and the wake-up plot |
| tests/ | tests of the measurement code and of the input-current bench |
