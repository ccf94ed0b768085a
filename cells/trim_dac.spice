* azbuf trim current DAC

.subckt trim_dac VDD VSS D0 D1 D2 D3 D4 D5 PBIAS IOUTP IOUTN

* Buffer the bits
Xinvb0 d0b D0 VDD VSS sg13g2_inv_1
Xinvt0 d0t d0b VDD VSS sg13g2_inv_1
Xinvb1 d1b D1 VDD VSS sg13g2_inv_1
Xinvt1 d1t d1b VDD VSS sg13g2_inv_1
Xinvb2 d2b D2 VDD VSS sg13g2_inv_1
Xinvt2 d2t d2b VDD VSS sg13g2_inv_1
Xinvb3 d3b D3 VDD VSS sg13g2_inv_1
Xinvt3 d3t d3b VDD VSS sg13g2_inv_1
Xinvb4 d4b D4 VDD VSS sg13g2_inv_1
Xinvt4 d4t d4b VDD VSS sg13g2_inv_1
Xinvb5 d5b D5 VDD VSS sg13g2_inv_1
Xinvt5 d5t d5b VDD VSS sg13g2_inv_1

* Mirror PBIAS into binary-weighted units
* 0.5/25.5 um per unit: 4.75 nA from PBIAS (1/21 of the 2/4 um unit, measured, since lv_pmos tables stop at l=4), 63 units make 0.3 uA
Xsrc0 s0 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=25.5u
* 1/25.5 um ng=2: two units
Xsrc1 s1 PBIAS VDD VDD sg13_lv_pmos w=1u l=25.5u ng=2
* 2/25.5 um ng=4: four units
Xsrc2 s2 PBIAS VDD VDD sg13_lv_pmos w=2u l=25.5u ng=4
* 4/25.5 um ng=8: eight units
Xsrc3 s3 PBIAS VDD VDD sg13_lv_pmos w=4u l=25.5u ng=8
* 8/25.5 um ng=16: sixteen units
Xsrc4 s4 PBIAS VDD VDD sg13_lv_pmos w=8u l=25.5u ng=16
* 16/25.5 um ng=32: thirty-two units
Xsrc5 s5 PBIAS VDD VDD sg13_lv_pmos w=16u l=25.5u ng=32

* Steer each bit
* A bit at 1 steers its unit into IOUTP, which must be tied to main_amp X2 (the mirror diode) to raise VOUT.
* IOUTN goes to X1. The total is always 63 units, so the current into the first stage never moves with the code.
* 1/0.5 um: 5 nA/um, weak inversion (lv_pmos tt 27 C, l=0.5, 7 nA/um at vgs 0.25), drops about 0.1 V
Xswp0 IOUTP d0b s0 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: partner of the bit 0 switch
Xswn0 IOUTN d0t s0 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: 10 nA, same as bit 0
Xswp1 IOUTP d1b s1 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: partner of the bit 1 switch
Xswn1 IOUTN d1t s1 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: 20 nA, same as bit 0
Xswp2 IOUTP d2b s2 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: partner of the bit 2 switch
Xswn2 IOUTN d2t s2 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: 40 nA, still weak inversion
Xswp3 IOUTP d3b s3 VDD sg13_lv_pmos w=1u l=0.5u
* 1/0.5 um: partner of the bit 3 switch
Xswn3 IOUTN d3t s3 VDD sg13_lv_pmos w=1u l=0.5u
* 2/0.5 um: 75 nA at the density of bit 3
Xswp4 IOUTP d4b s4 VDD sg13_lv_pmos w=2u l=0.5u
* 2/0.5 um: partner of the bit 4 switch
Xswn4 IOUTN d4t s4 VDD sg13_lv_pmos w=2u l=0.5u
* 4/0.5 um: 150 nA at the density of bit 3
Xswp5 IOUTP d5b s5 VDD sg13_lv_pmos w=4u l=0.5u
* 4/0.5 um: partner of the bit 5 switch
Xswn5 IOUTN d5t s5 VDD sg13_lv_pmos w=4u l=0.5u

.ends trim_dac
