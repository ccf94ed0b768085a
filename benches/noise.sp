azbuf input-referred noise of the main path
.param vin=0.35 vpump={2*vdd-0.4}

* Supplies, with the pump replaced by its loaded level
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VPUMP vpump 0 {vpump}

* Static control levels through kit cells, nulling stage in phi2
VHI hi 0 {vdd}
VLO lo 0 0
XENDRV en hi vbench 0 sg13g2_buf_1
XSENSE sense hi vbench 0 sg13g2_buf_1
XHOLD hold lo vbench 0 sg13g2_buf_1
XSTROBE strobe lo vbench 0 sg13g2_buf_1
XT0 t0 lo vbench 0 sg13g2_buf_1
XT1 t1 lo vbench 0 sg13g2_buf_1
XT2 t2 lo vbench 0 sg13g2_buf_1
XT3 t3 lo vbench 0 sg13g2_buf_1
XT4 t4 lo vbench 0 sg13g2_buf_1
XT5 t5 hi vbench 0 sg13g2_buf_1
XCLKDRV clk lo vbench 0 sg13g2_buf_1

* Reference source, the noise input
VREF vin 0 dc {vin} ac 1
CLOAD vout 0 20p

XDUT vdd 0 vpump nbias en clk vin vout vout sense hold strobe cmp t0 t1 t2 t3 t4 t5 azbuf_core

.include cells/azbuf_core.spice

* Give the floating hold nodes a DC path, because the operating point failed at ss_cold without it
.option rshunt=1e12

.control
set num_threads=1

* Evaluate the density at 50 kHz, the middle of three points
noise v(vout) VREF lin 3 49k 51k
let spectrum = noise1.inoise_spectrum
let en_50k_nv = spectrum[1]*1e9
echo "en_50k_nv = $&en_50k_nv"
.endc
.end
