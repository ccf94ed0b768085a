* Charge pump for the input-pair tail
.subckt pump VDD VSS EN NBIAS VPUMP

* local bias
* 0.5/4 um: half an NBIAS unit, 50 nA at tt (lv_nmos L = 4 um, gm/ID about 19)
XMNB PO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
* 1/4 um: diode for the PMOS sources (lv_pmos L = 4 um, gm/ID about 20)
XMPB PO PO VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* 1/4 um and 0.5/4 um: copy PO into a local NMOS diode, so the start-up boost reaches both ring rails
XMPN NL PO VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMNL NL NL VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* start-up boost
* The ring runs up to seven times as fast for a few tens of microseconds after EN or
* the supply rises, because the doubler needs several cycles to bootstrap its
* switches. T sits at VDD while EN is low and is ramped down by a small sink, so
* the boost fades out smoothly instead of switching.
* 3/4 um: three NBIAS units, 300 nA of extra PO current at tt. With half a unit VPUMP reached its
* 5% band 78.4 us after EN at ss_cold, with three units 31.3 us.
XMNS BS NBIAS VSS VSS sg13_lv_nmos w=3u l=4u ng=1
* 0.5/1 um: switch only
XMNT PO T BS VSS sg13_lv_nmos w=0.5u l=1u ng=1
* 2.4 pF to VDD: T follows a supply ramp and is released only when the bias is up
XCT VDD T cap_cmim w=40u l=40u
* 0.5/4 um, two in series: about half the sink of one half unit, so T ramps down about half as fast.
* The bias start-up pulse lifts NBIAS for a few microseconds, and a single half unit then took T
* from VDD to 0.46 V before the boost had done its work, so VPUMP settled 49 us after EN at ss_cold.
XMNR T NBIAS TR VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNR2 TR NBIAS VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
* 0.3/0.5 um: reset switch only
XMPR T EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* ring oscillator, both sides starved
* The ring has plain gain stages only. A latch or Schmitt stage here lets ngspice take
* long steps up to the moment it flips, and such runs stopped with a too-small time step.
* 1/4 um and 0.5/4 um: unit copies of PO and NL, 50 nA per stage each way
XMU1 U1 PO VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMU2 U2 PO VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMU3 U3 PO VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMD1 D1 NL VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMD2 D2 NL VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMD3 D3 NL VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
* 0.3/0.13 um: switches only
XMP1 R1 R3 U1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 R1 R3 D1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2 R2 R1 U2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN2 R2 R1 D2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 R3 R2 U3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN3 R3 R2 D3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 510 fF each: 33 kHz at tt, 18 kHz at ss_cold and 63 kHz at ff_hot. Every pump cycle costs
* about 270 time points on the block bench, so the ring runs three times slower than the first
* cut's 98 kHz and the flying capacitors are three times larger.
XCR1 R1 VSS cap_cmim w=18.4u l=18.4u
XCR2 R2 VSS cap_cmim w=18.4u l=18.4u
XCR3 R3 VSS cap_cmim w=18.4u l=18.4u
* 20 fF on each source node. Left bare, these nodes have almost no capacitance and
* ngspice stopped on them with a too-small timestep at ss_cold.
XCU1 U1 VDD cap_cmim w=3.7u l=3.7u
XCU2 U2 VDD cap_cmim w=3.7u l=3.7u
XCU3 U3 VDD cap_cmim w=3.7u l=3.7u
XCD1 D1 VSS cap_cmim w=3.7u l=3.7u
XCD2 D2 VSS cap_cmim w=3.7u l=3.7u
XCD3 D3 VSS cap_cmim w=3.7u l=3.7u

* park the ring in power-down
* 0.3/0.5 um: off-state leakage only (lv_nmos L = 0.5 um, 2 nA/um at Vgs 0.05 V)
XKP1 R1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XKN2 R2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XKP3 R3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
Xenb ENB EN VDD VSS sg13g2_inv_1

* square the ring edge
* 0.15/4 um: weak first stage, crowbar current near 0.1 uA on the slow ramp (lv_pmos L = 4 um, 0.15 uA/um at Vsg 0.45 V)
XMPQ Q R3 VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1
XMNQ Q R3 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
* 20 fF on Q. Left bare, this slow node stopped ngspice with a too-small time step as
* the ring edge passed through.
XCQ Q VSS cap_cmim w=3.7u l=3.7u
* 1.2/1 um and 0.3/1 um: about 30 uA each way (lv_pmos 24.5 uA/um, lv_nmos 137 uA/um at full drive, L = 1 um)
XMPZ Z Q VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1
XMNZ Z Q VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* 50 fF on Z and on Y: with the 30 uA above, each edge takes about 2 ns instead of the tens of
* picoseconds of a kit gate
XCZ Z VSS cap_cmim w=5.8u l=5.8u
* 1.2/1 um and 0.3/1 um: as Z, gives the complement for plate B one stage later
XMPY Y Z VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1
XMNY Y Z VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XCY Y VSS cap_cmim w=5.8u l=5.8u

* drive the bottom plates
* Own inverters replace the kit gates and series resistors, so the drive current is set by
* the devices themselves and no node in the pump switches in picoseconds. The parked ring
* holds the plates still in power-down.
* 2.4/1 um and 0.6/1 um: about 60 uA at full drive (lv_pmos 24.5 uA/um, lv_nmos 137 uA/um, L = 1 um).
* A quarter of that left VPUMP 180 us from its band at ss_cold with the core as its load.
XMPDA BOTA Z VDD VDD sg13_lv_pmos w=2.4u l=1u ng=1
XMNDA BOTA Z VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1
XMPDB BOTB Y VDD VDD sg13_lv_pmos w=2.4u l=1u ng=1
XMNDB BOTB Y VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1
* 0.5 pF on each bottom plate: with 60 uA the free part of each plate edge takes about 10 ns
XCBA BOTA VSS cap_cmim w=18.3u l=18.3u
XCBB BOTB VSS cap_cmim w=18.3u l=18.3u

* cross-coupled doubler
* 240 pF: 2.04 V at 18 kHz on the block bench at ss_cold, about what 80 pF gave at 57 kHz
XCFA TOPA BOTA cap_cmim w=400u l=400u
XCFB TOPB BOTB cap_cmim w=400u l=400u
* hv 16/0.45 um: gate swings to 2 VDD. The source sits at VDD, so body effect leaves
* little overdrive at ss_cold (hv_nmos ss 0 C, 17 uA/um at Vgs 1.05 V before body effect).
XMFA TOPA TOPB VDD VSS sg13_hv_nmos w=16u l=0.45u ng=1
XMFB TOPB TOPA VDD VSS sg13_hv_nmos w=16u l=0.45u ng=1
* hv 8/0.4 um: Vsg = VDD, about 5 uA/um at ss_cold (hv_pmos ss 0 C, Vsg 1.05 V)
XMOA TOPA TOPB VPUMP VPUMP sg13_hv_pmos w=8u l=0.4u ng=1
XMOB TOPB TOPA VPUMP VPUMP sg13_hv_pmos w=8u l=0.4u ng=1

* reservoir
* 36 pF: with a flying cap in parallel, 161 mV ripple at tt and 175 mV at ss_cold on the block bench
XCRES VPUMP VSS cap_cmim w=155u l=155u
.ends pump
