* Two-phase non-overlapping clock
.subckt clkgen VDD VSS CLK EN PH1 PH1B PH2 PH2B

* gate the clock with EN
Xclkb CLKB CLK VDD VSS sg13g2_inv_1
Xen1 X1 CLK EN VDD VSS sg13g2_nand2_1
Xen2 X2 CLKB EN VDD VSS sg13g2_nand2_1

* Each phase rises through its own RC delay and falls at once, so the two phases never
* overlap. There is no feedback between them, because a slow RC node passing a fast gate
* inside the old NOR loop stopped ngspice with a too-small time step.

* phase 1 delay
* 0.3/0.5 um: switch only, charges the RC node from VDD while X1 is low
XMR1 A1 X1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
* 10 fF: keeps the switch node from snapping in picoseconds when X1 falls
XCA1 A1 VSS cap_cmim w=2.6u l=2.6u
* 15 kOhm and 1 pF: gaps of 27 ns at tt, 40 ns at ss_cold and 19 ns at ff_hot. A 255 kOhm ramp of
* 124 to 298 ns stopped whole-circuit runs with a too-small time step at the phase edge that it delayed.
XR1 A1 N1 VSS rhigh w=0.5u l=5u
XC1 N1 VSS cap_cmim w=25.8u l=25.8u
* 0.3/0.5 um: empties the RC node within a few ns when X1 rises, which ends phase 1
XMD1 N1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* 0.6/2 um and 0.15/2 um: threshold near half the supply, crowbar held near 0.2 uA on the slow RC ramp (lv_pmos L = 2 um, 1.3 uA/um at Vsg 0.6 V)
XMP1 S1 N1 VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1
XMN1 S1 N1 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
* 20 fF: limits the slow stage's output to edges of tens of nanoseconds
XCS1 S1 VSS cap_cmim w=3.7u l=3.7u
* 1.5/0.5 um and 0.3/0.5 um: about 70 uA each way, so T1 switches in about a nanosecond
XMT1P T1 S1 VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1
XMT1N T1 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* 10 fF on T1, so the kit buffer's input is not a bare node
XCT1 T1 VSS cap_cmim w=2.6u l=2.6u

* Kit cells drive the outputs, because the null stage's kit latch must see edges as fast as its
* own. A wake-up run whose phases rose in several nanoseconds stopped with a too-small time
* step at a phase edge.
Xo1 PH1 T1 VDD VSS sg13g2_buf_1
Xo1b PH1B T1 VDD VSS sg13g2_inv_1

* phase 2 delay, sized as phase 1
XMR2 A2 X2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XCA2 A2 VSS cap_cmim w=2.6u l=2.6u
XR2 A2 N2 VSS rhigh w=0.5u l=5u
XC2 N2 VSS cap_cmim w=25.8u l=25.8u
XMD2 N2 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP2 S2 N2 VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1
XMN2 S2 N2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XCS2 S2 VSS cap_cmim w=3.7u l=3.7u
XMT2P T2 S2 VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1
XMT2N T2 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XCT2 T2 VSS cap_cmim w=2.6u l=2.6u
Xo2 PH2 T2 VDD VSS sg13g2_buf_1
Xo2b PH2B T2 VDD VSS sg13g2_inv_1
.ends clkgen
