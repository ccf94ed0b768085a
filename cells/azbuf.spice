* Auto-zero-stabilized reference buffer
.subckt azbuf VDD VSS EN CLK VIN VOUT

XPUMP VDD VSS EN nbias vpump pump
XCORE VDD VSS vpump nbias EN CLK VIN VOUT VOUT sense hold strobe cmp trim0 trim1 trim2 trim3 trim4 trim5 azbuf_core
XCTL VDD VSS CLK EN cmp trim0 trim1 trim2 trim3 trim4 trim5 sense hold strobe ready azctl
.ends
