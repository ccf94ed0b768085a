* Buffer core without pump and sequencer
.subckt azbuf_core VDD VSS VPUMP NBIAS EN CLK VIN VOUT FB SENSE HOLD STROBE CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

XBIAS VDD VSS EN pbias NBIAS vcasp vcasn vref_aux bias
XCLK VDD VSS CLK EN ph1 ph1b ph2 ph2b clkgen

XMAIN VDD VPUMP VSS VIN FB vcm vref_aux x1 x2 VOUT pbias NBIAS main_amp
* The DAC output that raises VOUT goes to X2, the mirror diode side
XDAC VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 pbias x2 x1 trim_dac

XNULL VDD VSS VIN VOUT ph1 ph2 SENSE HOLD EN nout vcm pbias NBIAS vcasp vcasn vref_aux null_stage
XCMP VDD VSS STROBE nout vref_aux CMP comparator
.ends
