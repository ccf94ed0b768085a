* azbuf main amplifier

.subckt main_amp VDD VPUMP VSS INP INN AUXP AUXN X1 X2 OUT PBIAS NBIAS

* Mirror NBIAS up to VPUMP
* 1/4 um: one NBIAS unit, 100 nA reference for the tail
Xmref casn NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
* 1/1 um hv: 0.1 uA/um (hv_nmos tt 27 C, l=1, vgs 0.61), holds the lv drain near VDD - 0.6 V while VPUMP is high
Xmcas tbias VDD casn VSS sg13_hv_nmos w=1u l=1u
* 2/2 um hv: 55 nA/um, gm/ID 15 (hv_pmos tt 27 C, l=2, vgs 0.70), one unit of the tail mirror
Xmtdiode tbias tbias VPUMP VPUMP sg13_hv_pmos w=2u l=2u

* Source the tail from VPUMP
* 44/2 um ng=22: 22 units for 2.4 uA at the same density, needs about 0.15 V of headroom
Xmtail tail tbias VPUMP VPUMP sg13_hv_pmos w=44u l=2u ng=22

* Sense the input, bulk to source
* 100/1 um ng=10: 12 nA/um, gm/ID 23, 67 nV at 10 um (hv_pmos tt 27 C, l=1, vgs 0.575), so 21 nV per device at 100 um2
Xmin1 X1 INP tail tail sg13_hv_pmos w=100u l=1u ng=10
* 100/1 um ng=10: matched to the other half
Xmin2 X2 INN tail tail sg13_hv_pmos w=100u l=1u ng=10

* Load the pair with a mirror
* 2.4/8 um: gm/ID 10 at 1.4 uA (lv_nmos tt 27 C, l=4, vgs 0.36, density halved for l=8), low gm for noise and 19 um2 for matching
Xmload1 X1 X2 VSS VSS sg13_lv_nmos w=2.4u l=8u
* 2.4/8 um: matched to the other half
Xmload2 X2 X2 VSS VSS sg13_lv_nmos w=2.4u l=8u

* Add the auxiliary pair on split tails
* 1/4 um: half a PBIAS unit, 50 nA per side
Xmatail1 auxs1 PBIAS VDD VDD sg13_lv_pmos w=1u l=4u
* 1/4 um: matched to the other side
Xmatail2 auxs2 PBIAS VDD VDD sg13_lv_pmos w=1u l=4u
* 2/1 um: 25 nA/um, gm/ID 29 (lv_pmos tt 27 C, l=1, vgs 0.31), a small gate keeps the hold node leakage at a few pA
Xmaux1 X1 AUXP auxs1 auxs1 sg13_lv_pmos w=2u l=1u
* 2/1 um: matched to the other side
Xmaux2 X2 AUXN auxs2 auxs2 sg13_lv_pmos w=2u l=1u

* Degenerate the auxiliary pair
* 0.5/240 um rhigh, 8 legs (b=7): 5.7 MOhm sets gm_aux to gm_m/104 to gm_m/114 over the corners.
* The ratio sits at the low end of 100 to 200 because the correction range is the 0.15 V hold swing over that ratio.
Xraux auxs1 auxs2 VSS rhigh w=0.5u l=240u b=7

* Copy the bias into a diode of its own for the output load
* The filter below must charge 3.7 pF by about 0.4 V after EN. Fed from PBIAS, that charge drew up to
* 86 nA from the bias diode at ss_cold, more than the whole bias current, and the bias fell back to
* near zero for about 100 us after its start-up pulse.
* 1/4 um, two in series: half an NBIAS unit. A single unit, with its drain near 0.65 V against the
* diode's 0.27 V, gave the load 30% more current at tt.
Xmlbn pbloc NBIAS lbs VSS sg13_lv_nmos w=1u l=4u
Xmlbn2 lbs NBIAS VSS VSS sg13_lv_nmos w=1u l=4u
* 1/4 um: half the PBIAS unit diode for the half-unit copy, so the load below keeps its 32 units
Xmlbp pbloc pbloc VDD VDD sg13_lv_pmos w=1u l=4u

* Filter the copy for the output load
* The load multiplies the bias noise by 32, and the loop gain left at 50 kHz is only about 6, so the gate is low-passed near 9 kHz.
* 0.5/211 um rhigh, 8 legs (b=7): 5 MOhm, no DC current flows in it
Xrpbf pbloc pbfilt VSS rhigh w=0.5u l=211u b=7
* 36/36 um: 1.9 pF to VDD, plus about 1.8 pF of load gate
Xcpbf pbfilt VDD cap_cmim w=36u l=36u

* Drive the output
* 1.2/0.5 um: 2.7 uA/um, gm/ID 16 (lv_nmos tt 27 C, l=0.5, vgs 0.31), puts X1 on X2 at tt so the systematic offset stays within +/-0.6 mV
Xmcs OUT X1 VSS VSS sg13_lv_nmos w=1.2u l=0.5u
* 64/4 um ng=32: 32 PBIAS units, 3.2 uA
Xmcsload OUT pbfilt VDD VDD sg13_lv_pmos w=64u l=4u ng=32

* Compensate
* 1/30 um rhigh: 41 kOhm puts the zero just above the output pole, and tracks gm2 because the bias is PTAT over rhigh
Xrnull X1 millr VSS rhigh w=1u l=30u
* 80/80 um: 9.6 pF, GBW about 390 kHz with gm_m near 24 uS
Xcmiller millr OUT cap_cmim w=80u l=80u

.ends main_amp
