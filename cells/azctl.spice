* Wake-up sequencer, co-simulated
.subckt azctl VDD VSS CLK EN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SENSE HOLD STROBE READY

* Sense the analog inputs at half the supply
* One threshold, because an input between two thresholds reads as unknown, and a slow edge through
* that band reached the logic as two rising edges.
AIN [CLK EN CMP] [clk_d en_d cmp_d] azctl_in
.model azctl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

ACORE [clk_d en_d cmp_d] [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d sense_d hold_d strobe_d ready_d] azctl_logic

* Drive every output through a kit buffer, so each switch sees a real gate
AOUT [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d sense_d hold_d strobe_d ready_d]
+ [trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a sense_a hold_a strobe_a ready_a] azctl_out
.model azctl_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
XB0 TRIM0 trim0_a VDD VSS sg13g2_buf_1
XB1 TRIM1 trim1_a VDD VSS sg13g2_buf_1
XB2 TRIM2 trim2_a VDD VSS sg13g2_buf_1
XB3 TRIM3 trim3_a VDD VSS sg13g2_buf_1
XB4 TRIM4 trim4_a VDD VSS sg13g2_buf_1
XB5 TRIM5 trim5_a VDD VSS sg13g2_buf_1
XBS SENSE sense_a VDD VSS sg13g2_buf_1
XBH HOLD hold_a VDD VSS sg13g2_buf_1
XBT STROBE strobe_a VDD VSS sg13g2_buf_1
XBR READY ready_a VDD VSS sg13g2_buf_1
.ends
