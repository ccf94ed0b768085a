* Trim comparator
.subckt comparator VDD VSS CLK INP INN OUT

* Strobe complement
XICK clkb CLK VDD VSS sg13g2_inv_1

* Input hold capacitors
* 0.5 pF each: the tail switch kicks about 5 fC into each input, which moved the weakly driven NOUT
* by 0.5 V. Equal capacitors on both inputs turn the kick into 10 mV of common mode.
XCKP INP VSS cap_cmim w=18.3u l=18.3u
XCKN INN VSS cap_cmim w=18.3u l=18.3u

* PMOS-input StrongARM
* A PMOS pair suits inputs near 0.3 V, which leave it a Vsg of 0.8 V or more.
* 2/0.13 um: tail switch, on only while CLK is high
XMT tail clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* 4/0.5 um, ng 2: 2 um2 of gate, about 2 mV of offset, decides in about 2 ns at ss_cold
XM1 p1 INP tail VDD sg13_lv_pmos w=4u l=0.5u ng=2
* 4/0.5 um, ng 2: matched to XM1
XM2 p2 INN tail VDD sg13_lv_pmos w=4u l=0.5u ng=2
* 1/0.13 um: cross-coupled PMOS of the latch
XM3 x1 x2 p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
* 1/0.13 um: matched to XM3
XM4 x2 x1 p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
* 0.5/0.13 um: cross-coupled NMOS of the latch
XM5 x1 x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.5/0.13 um: matched to XM5
XM6 x2 x1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Reset to VSS while CLK is low
* 0.3/0.13 um: minimum reset switch
XMR1 x1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3/0.13 um: matched to XMR1
XMR2 x2 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3/0.13 um: minimum reset switch
XMR3 p1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.3/0.13 um: matched to XMR3
XMR4 p2 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* Latch node buffers, equal loads on x1 and x2 whatever the stored state
XIX1 xb1 x1 VDD VSS sg13g2_inv_1
XIX2 xb2 x2 VDD VSS sg13g2_inv_1

* NAND SR latch, holds the decision while both buffers sit high
XNQ q xb2 qb VDD VSS sg13g2_nand2_1
XNQB qb xb1 q VDD VSS sg13g2_nand2_1
XIOUT OUT qb VDD VSS sg13g2_inv_1

.ends comparator
