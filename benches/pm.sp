azbuf loop phase margin in each switch phase
.param vin=0.35 vpump={2*vdd-0.4}

* Supplies, with the pump replaced by its loaded level
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VPUMP vpump 0 {vpump}

* Static control levels through kit cells
VHI hi 0 {vdd}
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
VLO lo 0 0
VCLK clk_src 0 {vdd}
XCLKDRV clk clk_src vbench 0 sg13g2_buf_1

* Reference through a source resistance
VREF ref 0 {vin}
RREF ref vin 10k

* Loop broken at the main amplifier's inverting input
VINJ fb vout dc 0 ac 1
CLOAD vout 0 20p

XDUT vdd 0 vpump nbias en clk vin vout fb sense hold strobe cmp t0 t1 t2 t3 t4 t5 azbuf_core

* Hold C_M at its phase-1 level in phase 2. The hold node has no DC path of its own there, and a
* level set by leakage cut the loop gain at ff_hot to 16 dB.
VCMHOLD cmhold 0 0
RCMHOLD xdut.vcm cmhold 1e15

.include cells/azbuf_core.spice

* Give the floating hold nodes a DC path, because the operating point failed at ss_cold without it
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Phase 1: the nulling stage senses the input
ac dec 20 100 100meg
let loop = -v(vout)/v(fb)
wrdata pm_phi1.txt loop

* Phase 2: the nulling stage auto-zeroes itself
op
let vcm_phi1 = v(xdut.vcm)
echo "vcm_phi1_v = $&vcm_phi1"
alter VCMHOLD dc = $&vcm_phi1
alter RCMHOLD = 1e8
alter VCLK dc = 0
op
let vcm_phi2 = v(xdut.vcm)
echo "vcm_phi2_v = $&vcm_phi2"
ac dec 20 100 100meg
let loop = -v(vout)/v(fb)
wrdata pm_phi2.txt loop
.endc
.end
