* Two-phase non-overlapping clock
.subckt clkgen VDD VSS CLK EN PH1 PH1B PH2 PH2B

* gate the clock with EN
Xclkb CLKB CLK VDD VSS sg13g2_inv_1
Xen1 X1 CLK EN VDD VSS sg13g2_nand2_1
Xen2 X2 CLKB EN VDD VSS sg13g2_nand2_1

* cross-coupled NOR pair, each side waits for the other's delayed fall
Xnor1 P1 X1 D2 VDD VSS sg13g2_nor2_1
Xnor2 P2 X2 D1 VDD VSS sg13g2_nor2_1

* phase 1 delay line
* 170 kOhm and 1 pF: about 200 ns to the threshold of the long-channel inverter,
* 130 ns at ff_hot and 280 ns at ss_cold
XR1 P1 R1 VSS rhigh w=0.5u l=58u
XC1 R1 VSS cap_cmim w=25.8u l=25.8u
* 0.15/2 um: long channel holds the crowbar current on the slow RC ramp near 0.2 uA (lv_pmos L = 2 um, 1.3 uA/um at Vsg 0.6 V)
XMP1 S1 R1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMN1 S1 R1 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
Xd1 D1 S1 VDD VSS sg13g2_inv_1

* phase 2 delay line
XR2 P2 R2 VSS rhigh w=0.5u l=58u
XC2 R2 VSS cap_cmim w=25.8u l=25.8u
* 0.15/2 um: as in phase 1
XMP2 S2 R2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMN2 S2 R2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
Xd2 D2 S2 VDD VSS sg13g2_inv_1

* outputs
Xo1 PH1 P1 VDD VSS sg13g2_buf_1
Xo1b PH1B P1 VDD VSS sg13g2_inv_1
Xo2 PH2 P2 VDD VSS sg13g2_buf_1
Xo2b PH2B P2 VDD VSS sg13g2_inv_1
.ends clkgen
