* Power-on reset
.subckt por VDD VSS EN ENLOGIC

* leakage reference
* 6/1 um, gate at VSS: 2.6 nA of leakage at tt, 0.12 nA at ss_cold and 54 nA at ff_hot
* (lv_nmos L = 1 um, 2.7 nA/um at Vgs 0.05 V). The leakage rises from ss_cold to ff_hot
* about as fast as the hv thresholds fall, so the trip stays between 0.85 and 0.92 V.
XML D VSS VSS VSS sg13_lv_nmos w=6u l=1u ng=1
* 2/0.5 um diode: Vsg about 0.42 V at 1.3 nA/um (hv_pmos L = 0.4 um, 0.39 V at 1 nA/um)
XMP1 D D VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
* 13 fF: holds D near VSS while the PMOS gates couple it up on a fast ramp
XCD D VSS cap_cmim w=3u l=3u

* compare D with one hv_nmos threshold
* 2/0.5 um: 1:1 copy of the reference, the only pull-up on E once the supply is good
XMP2 E D VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
* 4/0.5 um: two more units while the supply is low. The switch opens when GOOD rises,
* so the trip falls by about n UT ln 3 and the output cannot chatter on a slow ramp.
XMP3 H D VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
* 0.3/0.45 um: switch only
XMPH E GOOD H VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
* 2/0.5 um: sinks the three units (3.3 nA/um) at Vgs about 0.45 V (hv_nmos L = 0.45 um,
* 0.41 V at 1 nA/um and 0.49 V at 10 nA/um), so the trip is near 0.42 + 0.45 V at tt
XMN2 E D VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
* 10 fF: at ss_cold the copies are still weak while VDD passes 0.5 V, and E must follow the ramp
XCE VDD E cap_cmim w=2.6u l=2.6u
Xgood GOOD E VDD VSS sg13g2_inv_1
Xbad BAD GOOD VDD VSS sg13g2_inv_1

* delay
* 5 x 0.15/20 um in series: 58 nA at tt, 38 nA at ss_cold and 75 nA at ff_hot (lv_pmos
* L = 4 um, 6.4 uA/um at Vsg 1.2 V, scaled to L = 100 um)
XMC1 C1 BAD VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMC2 C2 BAD C1 VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMC3 C3 BAD C2 VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMC4 C4 BAD C3 VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMC5 T BAD C4 VDD sg13_lv_pmos w=0.15u l=20u ng=1
* 0.3/1 um: an lv device, so T is still cleared when a falling supply leaves BAD near 0.45 V
XMR T BAD VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* 0.94 pF: the charge current takes T to the gate threshold in 10 to 20 us
XCT T VSS cap_cmim w=25u l=25u

* gate EN
Xand ENLOGIC EN T VDD VSS sg13g2_and2_1
.ends por
