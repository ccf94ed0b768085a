* Beta-multiplier bias
.subckt bias VDD VSS EN PBIAS NBIAS VCASP VCASN VREF_AUX

* enable inverter
Xenb ENB EN VDD VSS sg13g2_inv_1

* core NMOS pair
* 1/4 um: the shared unit, 100 nA at Vgs 0.23 V, gm/ID about 19 (lv_nmos tt 27 C, L = 4 um)
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 8 x 1/4 um: ratio 8 puts about n UT ln(8), near 70 mV, across the resistor
XMN2 PBIAS NBIAS NR VSS sg13_lv_nmos w=8u l=4u ng=8
* 710 kOhm: 71 mV at 100 nA, 520 squares of rhigh
XRC NR VSS VSS rhigh w=0.5u l=241u

* core PMOS mirror
* 2/4 um: the shared unit, 100 nA at Vsg 0.38 V, gm/ID about 20 (lv_pmos tt 27 C, L = 4 um)
XMP3 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 2/4 um: 1:1 copy of the unit into the NMOS diode
XMP4 NBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* decoupling
* 36/36 um: 1.9 pF. Without it a CLK edge kicked NBIAS by 0.8 mV at ff_hot, 5% of every NBIAS
* copy's current. With a second one on PBIAS, VPUMP took 62 us to start at ss_cold, so PBIAS has none.
XCNB NBIAS VSS cap_cmim w=36u l=36u

* start-up
* S is held low through power-down, so the start device conducts as soon as EN rises
* or the supply comes up. The bias copy then lifts S and the start path carries no current.
* 2/4 um: unit copy, 100 nA charges the 0.2 pF sense node in about 2 us
XMPS SENSE PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 0.2 pF: keeps S low against coupling while VDD ramps
XCS SENSE VSS cap_cmim w=11.5u l=11.5u
* 0.5/4 um, two in series: about 1.5 uA of start current (lv_pmos L = 4 um, 6.4 uA/um at Vsg 1.2 V)
XMPE STARTP ENB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1
XMST NBIAS SENSE STARTP VDD sg13_lv_pmos w=0.5u l=4u ng=1

* VCASP branch
* 2/4 um: unit diode, so VCASP sits one unit Vsg plus the resistor drop below VDD
XMPD PD PD VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 1.04 MOhm: VCASP about 150 mV below the diode, a fixed ratio to the core resistor
XRP PD VCASP VSS rhigh w=0.5u l=352u
* 1/4 um: unit copy of NBIAS
XMNS VCASP NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* VCASN and VREF_AUX branch
* 2/4 um: unit copy of PBIAS
XMPC VCASN PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 740 kOhm: VCASN about 80 mV above VREF_AUX, 150 mV above the unit Vgs
XRN1 VCASN VREF_AUX VSS rhigh w=0.5u l=251u
* 650 kOhm: VREF_AUX 70 mV above the unit Vgs. The PTAT drop offsets the falling Vgs
* between ss_cold and ff_hot, so VREF_AUX stays within 0.27 to 0.33 V.
XRN2 VREF_AUX ND VSS rhigh w=0.5u l=220u
* 1/4 um: unit diode, Vgs 0.23 V at 100 nA
XMND ND ND VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* power-down clamps
* 0.5/0.5 um: about 1 nA off-state leakage each (lv_nmos L = 0.5 um, 2 nA/um at Vgs 0.05 V)
XKP1 PBIAS EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XKP2 VCASP EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XKN1 NBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XKN2 VCASN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XKN3 VREF_AUX ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XKN4 SENSE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends bias
