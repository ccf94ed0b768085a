* Nulling stage
.subckt null_stage VDD VSS VIN VOUT PH1 PH2 SENSE HOLD EN NOUT VCM PBIAS NBIAS VCASP VCASN VREF_AUX

* Control logic
XIPH1 ph1b PH1 VDD VSS sg13g2_inv_1
XIPH2 ph2b PH2 VDD VSS sg13g2_inv_1
XISEN senseb SENSE VDD VSS sg13g2_inv_1
XIHLD holdb HOLD VDD VSS sg13g2_inv_1
* Clamp C_N to VREF_AUX while EN is low and in phi1 of every period before the trials. Clamped only
* while EN was low, C_N began near 0 V, because VREF_AUX rises with the bias after EN; the 50 nA OTA
* then took about four periods to slew it to VREF_AUX at ss_cold, and the first trial decided with the
* stage far from nulled. Reset in phi1, C_N starts each phi2 within a few mV of its nulled value.
XNC1 ncl PH1 senseb VDD VSS sg13g2_nand2_1
XNC2 cnclamp EN ncl VDD VSS sg13g2_nand2_1
XNS1 s1reqb PH1 SENSE VDD VSS sg13g2_nand2_1
XNS3 s3reqb PH2 senseb VDD VSS sg13g2_nor2_1
* Cross-couple the S1 and S3 enables, so that they break before make even when SENSE moves inside a phase
XNE1 s1en s1reqb s3en VDD VSS sg13g2_nor2_1
XNE3 s3en s3reqb s1en VDD VSS sg13g2_nor2_1
XIE1 s1enb s1en VDD VSS sg13g2_inv_1
XIE3 s3enb s3en VDD VSS sg13g2_inv_1
XAM swm PH1 holdb VDD VSS sg13g2_and2_1
XIM swmb swm VDD VSS sg13g2_inv_1
* Connect the comparator only in phi1 of a trial, so its input capacitance never meets C_N
XAC swc PH1 HOLD VDD VSS sg13g2_and2_1
XIC swcb swc VDD VSS sg13g2_inv_1
* Reset NOUT from the start of phi2 to the start of phi1 in a trial, so the comparator's input carries
* nothing into the next trial. The reset outlasts phi2 to absorb the comparator's kick when the strobe
* falls at the clock edge, and starts only after the non-overlap gap, when the decision is latched.
XNR1 rsq PH1 rsqb VDD VSS sg13g2_nor2_1
XNR2 rsqb PH2 rsq VDD VSS sg13g2_nor2_1
XARS swr rsq HOLD VDD VSS sg13g2_and2_1

* Replica gate-source voltage
* 2/4 um hv NMOS: 50 nA/um gives Vgs about 0.6 V at tt (hv_nmos table, l = 4)
XMREP vrep vrep VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 2/4 um: one PBIAS unit, 100 nA
XMREPB vrep PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* Flying capacitor, VBOOT = vloc + VREP
* The capacitor charges while PH1 is low and transfers during PH1. Low PH1 also gives both plates
* a DC path, which the operating point needs.
XNF0 fgnd PH1 fout VDD VSS sg13g2_nor2_1
XNF1 fout ph1b fgnd VDD VSS sg13g2_nor2_1
XIF foutb fout VDD VSS sg13g2_inv_1
* 300 fF: three times the reservoir, so VBOOT is within 2% after three periods
XCF ftop fbot cap_cmim w=14u l=14u
* 100 fF: a full swing of the switch gates (about 1 fF) droops VBOOT by about 10 mV
XCR vboot VSS cap_cmim w=8.2u l=8.2u
* 0.3/0.13 um: charges 300 fF well inside a phase
XMFB0 fbot fgnd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3/0.13 um: as XMFB0, vloc is at most 0.5 V
XMFB1 fbot fout vloc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Take the bottom plate's charge from a local reservoir that refills from VOUT through a few tens of MOhm.
* A direct switch to VOUT dumped about 10 fC on the output at every PH1 rise.
* 1 pF: the 10 fC a period dips vloc by about 10 mV
XCL vloc VSS cap_cmim w=25.8u l=25.8u
* 4/0.45 um hv NMOS at the replica's Vgs, which lies below the hv threshold at ss_cold. At 0.6/3 um the
* refill fell short of the 10 fC a period there: vloc sank by 10 to 17 mV a period after HOLD fell, and the
* offset drifted by 12 to 60 uV a period. At 4/0.45 um vloc sits 4 mV below VOUT at ss_cold and VIN = 0.35 V
* (wake-up run with the extracted stage), with the same VOUT ripple; an lv NMOS of 0.3/3 um passed the
* kick to VOUT and tripled the ripple. At 0.3/6 um vloc lay 42 mV below VOUT at ff_hot and 0.5 V.
XMRL vloc vboot VOUT VSS sg13_hv_nmos w=4u l=0.45u ng=1
* 0.3/0.13 um lv NMOS, gate on HOLD: ties vloc to VOUT through the wake-up. XMRL alone sits at the
* replica's Vgs, below the hv threshold at ss_cold, and took over 400 us to lift vloc; VBOOT lagged, S3
* stayed near off, and the first two trials decided on a stale input (ss_cold runs trimmed to 48).
* Open in operation, so the refill still goes through XMRL. Vgs is VDD - VOUT, at least 0.58 V.
XMRS vloc HOLD VOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 1/0.13 um: Vgs is only VDD - VREP, down to about 0.4 V at ss
XMFT0 ftop fgnd vrep VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 1/0.13 um: bulk on VBOOT, which can lie above VDD
XMFT1 ftop foutb vboot vboot sg13_lv_pmos w=1u l=0.13u ng=1
* Start-up path from VDD, switched off when HOLD falls
* A permanent diode held VBOOT near VDD - 0.4 V at ff_hot, 0.17 V above its design value. While
* HOLD is high it lifts VBOOT, and with it the gate of XMRL, so vloc follows VOUT at once after EN.
* The switch sits at VDD, because a diode above a switch left their shared node without a
* defined voltage and stopped the operating point at ss_cold.
* 0.3/0.45 um hv PMOS switch, open once HOLD falls
XMSS su holdb VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
* 0.3/2 um hv PMOS diode, bulk on VDD, which VBOOT never exceeds by a junction drop
XMSU vboot vboot su VDD sg13_hv_pmos w=0.3u l=2u ng=1

* Bootstrapped gate drivers
* 0.3/0.5 um: the longer channel keeps the leak from VBOOT small when VBOOT sits just above VDD
XMG1P g1 s1enb vboot vboot sg13_lv_pmos w=0.3u l=0.5u ng=1
* 0.3/0.45 um hv: the lv minimum leaked 0.3 nA from VBOOT at ff_hot, about 11 fC a period
XMG1N g1 s1enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* 0.3/0.5 um: as XMG1P
XMGDP gd s1en vboot vboot sg13_lv_pmos w=0.3u l=0.5u ng=1
* 0.3/0.45 um hv: as XMG1N
XMGDN gd s1en VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* 0.3/0.5 um: as XMG1P
XMG3P g3 s3enb vboot vboot sg13_lv_pmos w=0.3u l=0.5u ng=1
* 0.3/0.45 um hv: as XMG1N
XMG3N g3 s3enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* Input switches
* 0.3/0.13 um: 0.04 um2 of gate at Vgs 0.6 V tunnels about 0.03 pA, on-resistance well under 10 MOhm
XMS1 inp g1 VIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.15/0.13 um: half of S1 with drain and source on VIN, takes back the channel charge that S1 releases
XMSD VIN gd VIN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* 0.3/0.13 um: same as S1, so the input node sees equal kicks from both switches
XMS3 inp g3 VOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* Preamp tail
* 8/4 um, ng 4: four PBIAS units, 400 nA
XMPT tailp PBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=4

* Preamp input pair, hv PMOS so that nothing tunnels from VIN
* The bulk is on VDD on purpose. At VIN = 0.5 V and ss the tail sits near VDD and the body effect vanishes,
* while at VIN = 0.2 V and ff it raises Vsg enough to keep the pair out of triode above the 0.4 V load.
* 160/0.4 um, ng 16: 1.25 nA/um gives Vsg about 0.52 V at ss, 0 C (hv_pmos table, l = 0.4), which
* leaves the tail some headroom at VIN = 0.5 V and VDD = 1.08 V, gm/ID 25, 64 um2 for matching
XMPA pa inp tailp VDD sg13_hv_pmos w=160u l=0.4u ng=16
* 160/0.4 um, ng 16: matched to XMPA
XMPB pb VOUT tailp VDD sg13_hv_pmos w=160u l=0.4u ng=16

* Preamp load, diode with a cross-coupled pair at 9/10 of its size
* 20/4 um hv NMOS, ng 20: about 4 nA/um, gm/ID 28 (hv_nmos table, l = 4), Vgs near 0.5 V keeps the OTA pair and the sinks in saturation
XMLDA pa pa VSS VSS sg13_hv_nmos w=20u l=4u ng=20
* 20/4 um, ng 20: matched to XMLDA
XMLDB pb pb VSS VSS sg13_hv_nmos w=20u l=4u ng=20
* 18/4 um, ng 18: cancels 90% of the diode gm for a preamp gain near 18, with a margin against latching under mismatch
XMLXA pa pb VSS VSS sg13_hv_nmos w=18u l=4u ng=18
* 18/4 um, ng 18: matched to XMLXA
XMLXB pb pa VSS VSS sg13_hv_nmos w=18u l=4u ng=18

* Preamp sinks, about 100 nA a side
* The sinks take the aux tail current and half the input current off the load, which raises gm_in / gm_d
* by about 1.7. Two strings of two NBIAS units per side give 16 um2, about 0.5 mV of offset at the input.
* 1/4 um: NBIAS unit
XMSA1 sa1 NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSA2 pa NBIAS sa1 VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSA3 sa2 NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSA4 pa NBIAS sa2 VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSB1 sb1 NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSB2 pb NBIAS sb1 VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSB3 sb2 NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* 1/4 um: NBIAS unit
XMSB4 pb NBIAS sb2 VSS sg13_lv_nmos w=1u l=4u ng=1

* Auxiliary pair on C_N, degenerated between split tails
* Each tail is two PBIAS units in series, about 50 nA, so that little dead current loads the preamp.
* 2/4 um: PBIAS unit
XMAT1 auxm1 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 2/4 um: PBIAS unit
XMAT2 auxa PBIAS auxm1 VDD sg13_lv_pmos w=2u l=4u ng=1
* 2/4 um: PBIAS unit
XMAT3 auxm2 PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 2/4 um: PBIAS unit
XMAT4 auxb PBIAS auxm2 VDD sg13_lv_pmos w=2u l=4u ng=1
* 0.5/736 um rhigh, 2 MOhm: alpha_n near 12, which puts the phi2 loop's tau near 8 us with C_N at 10 pF.
* The input-referred range, about I_tail over the preamp pair's gm, must cover the stage's 6-sigma offset
* of about 12 mV, with alpha_n times that inside the hold node's half-swing of about 0.2 V.
XRAUX auxa auxb VSS rhigh w=0.5e-6 l=736e-6
* 2/2 um: gm/ID 30 at 50 nA (lv_pmos table, l = 2), gate leak on C_N well under 0.1 pA
XMAN pb vcn auxa VDD sg13_lv_pmos w=2u l=2u ng=1
* 2/2 um: matched to XMAN
XMAR pa VREF_AUX auxb VDD sg13_lv_pmos w=2u l=2u ng=1

* Low-gm OTA
* The tail is two PBIAS units in series, about 50 nA, which limits the output current.
* 2/4 um: PBIAS unit
XMOT1 tailm PBIAS VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* 2/4 um: PBIAS unit
XMOT2 tailo PBIAS tailm VDD sg13_lv_pmos w=2u l=4u ng=1
* 4/4 um: 6 nA/um, gm/ID 30 and intrinsic gain above 2000 (lv_pmos table, l = 4)
XMOA onull pa tailo VDD sg13_lv_pmos w=4u l=4u ng=1
* 4/4 um: matched to XMOA
XMOB omir pb tailo VDD sg13_lv_pmos w=4u l=4u ng=1
* 2/4 um hv NMOS: intrinsic gain about 1000 at 12 nA/um (hv_nmos table, l = 4), lv NMOS reaches only 60
XMOMD omir omir VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 2/4 um: matched to XMOMD
XMOMO onull omir VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* Output switches
* 0.3/0.13 um: small channel charge on the hold capacitors. With Vgs below -0.2 V the short channel leaks less than a long one at ff_hot.
XMSM onull swm VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.15/0.13 um: half-size dummy on C_M, takes back the charge that XMSM releases
XMSMD VCM swmb VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* 0.3/0.13 um: as XMSM
XMSN onull PH2 vcn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.15/0.13 um: half-size dummy on C_N
XMSND vcn ph2b vcn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* 0.3/0.13 um: comparator input switch, NMOS half of a transmission gate
XMSC onull swc NOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3/0.13 um: PMOS half, lets NOUT rail high
XMSCP onull swcb NOUT VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* 0.3/0.13 um: resets the comparator's 0.5 pF in a few ns with Vgs above 0.75 V
XMSR NOUT swr VREF_AUX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* Clamps to VREF_AUX
* 0.15/0.13 um: minimum switch, off leak about 1 pA at ff_hot
XMCM VCM HOLD VREF_AUX VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* 0.15/0.13 um: as XMCM
XMCN vcn cnclamp VREF_AUX VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* Hold capacitors
* 2 pF: tau = 150 * 2 pF / 13 uS = 23 us, 46 us with the phi1 duty, about 4 time constants in 200 us
XCM VCM VSS cap_cmim w=36.5u l=36.5u
* 10 pF: tau = alpha_n * C_N / gm_1 near 8 us, so about 20 uV rms of the stage's noise is sampled onto
* C_N each period, where 2 pF sampled about 45 uV
XCN vcn VSS cap_cmim w=81.6u l=81.6u

.ends null_stage
