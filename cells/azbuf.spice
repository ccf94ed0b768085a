* Auto-zero-stabilized reference buffer
.subckt azbuf VDD VSS EN CLK VIN VOUT READY

XPUMP VDD VSS EN nbias vpump pump
XCORE VDD VSS vpump nbias EN CLK VIN VOUT VOUT sense hold strobe cmp trim0 trim1 trim2 trim3 trim4 trim5 azbuf_core

* Hold the sequencer in reset until the supply is good, so EN tied to VDD still clears it, and
* until the nulling input has the headroom to run a trial
XPOR VDD VSS EN enpor por
XHEAD VDD VSS VOUT nbias enpor enlogic headroom
XCTL VDD VSS CLK enlogic cmp trim0 trim1 trim2 trim3 trim4 trim5 sense hold strobe READY azctl
.ends
