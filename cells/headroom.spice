* Input headroom detector
.subckt headroom VDD VSS VOUT NBIAS ENPOR ENLOGIC

* local PMOS bias
* 1/4 um: NBIAS unit, 100 nA at tt
XMN0 pg NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 2/4 um: the PBIAS unit diode, so the copies below match the nulling preamp's tail fingers
XMP0 pg pg VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* replica of one preamp tail finger and its input device
* The nulling preamp's tail is four 2/4 um fingers that lose current as VDD - VIN - Vsg falls below
* about 4 U_T. This copy sees the same headroom, with its gate on VOUT, which equals VIN once the
* loop runs, so the hold capacitor carries no extra gate.
* 2/4 um: one tail finger, 100 nA
XMT hs pg VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* hv 80/0.4 um ng=8, bulk on VDD: 1.25 nA/um, the density of the 160/0.4 um preamp devices at 200 nA
* each, so Vsg is the same (0.50 V at ss, 0 C, hv_pmos table, l = 0.4)
XMR hd vf hs VDD sg13_hv_pmos w=80u l=0.4u ng=8
* Filter the replica's gate, so the overshoot of VOUT when the hold capacitor is refreshed does not
* reset the sequencer. A 225 mV refresh step at ss_cold with VIN = 0.5 V did.
* 2 MOhm rhigh and 2 pF: 4 us, short against the supply ramps that the block watches
XRF VOUT vf VSS rhigh w=0.5u l=735u
XCF vf VSS cap_cmim w=36.5u l=36.5u

* compare the replica current with one unit
* 4/4 um ng=4: diode of four NBIAS units for the replica current
XMD hd hd VSS VSS sg13_lv_nmos w=4u l=4u ng=4
* 5/4 um ng=5: sinks 1.25 times the replica current, so c falls once the replica carries 80% of a unit.
* At 80% the tail has about 1.6 U_T of source-drain voltage (38 mV at 0 C).
XMM c hd VSS VSS sg13_lv_nmos w=5u l=4u ng=5
* 2/4 um: one unit from the local bias
XMC c pg VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 1/4 um: a quarter more sink while the supply is good, so the output needs 67% to stay high and
* switches with a clean edge on a slow supply ramp
XMH ch hd VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 0.3/0.13 um: switch only
XMS c good ch VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3/0.5 um: holds c high while the power-on reset holds the logic
XMPU c ENPOR VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* gate the sequencer's enable
Xgood good c VDD VSS sg13g2_inv_1
Xand ENLOGIC ENPOR good VDD VSS sg13g2_and2_1
.ends headroom
