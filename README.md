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

## Results

Every figure below is from the schematic, simulated in ngspice by `signoff sim` or `signoff run`
with the kit's models, without mismatch unless a row says otherwise. No layout is drawn yet, so no
figure is extracted. The specification's limits are in signoff/azbuf.limits.toml. The runs that
made each figure are named in the last column.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Phase margin, phi1 | at least 50 deg | 74.9 | 80.3 | 67.5 | `signoff sim signoff/azbuf.toml pm --corner C` |
| Phase margin, phi2 | at least 50 deg | 75.3 | 80.3 | 68.0 | same run |
| Input noise at 50 kHz | at most 60 nV/rtHz | 43.8 | 53.7 | 37.3 | `signoff sim ... noise --corner C`, a .noise estimate |
| Trim range | at least 8 mV | 9.95 | 8.93 | 12.46 | `signoff sim ... trim --corner C` |

The whole-circuit rows (offset, wakeup, input current, supply current, tracking) are being
brought up and are on the pending list until a run of `signoff run` meets them.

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
