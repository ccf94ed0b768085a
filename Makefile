# azbuf build and checks

PYTHON ?= python3
CONFIG := signoff/azbuf.toml
LAYOUT_CONFIG := signoff/null_stage.toml
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$((n > 2 ? n - 1 : 1)))
GMID_TABLES := build/gmid/lv_nmos.csv build/gmid/lv_pmos.csv build/gmid/hv_nmos.csv build/gmid/hv_pmos.csv

.PHONY: all gmid rtl layout test unit signoff wakeup-plot crossings trim-search clean

all: gmid rtl layout

# Generate the gm/ID tables from the kit
gmid: $(GMID_TABLES)

$(GMID_TABLES) &: gmid/gmid.py
	$(PYTHON) gmid/gmid.py --out build/gmid

# Compile the sequencer for co-simulation
rtl: build/rtl/azctl

build/rtl/azctl: rtl/azctl.sv rtl/azctl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/azctl.sv rtl/azctl_cosim.sv

# Draw the nulling stage from the kit's cells
layout: build/gds/null_stage.gds

build/gds/null_stage.gds: layout/null_stage.py
	$(PYTHON) layout/null_stage.py

doc/null_stage_layout.png: layout/null_stage.py
	$(PYTHON) layout/null_stage.py --picture $@

# Run the project's own tests and the drawn stage's sign-off beside the whole sign-off, because all
# are long simulations. The whole sign-off leaves one core to the others. The two known-answer runs
# and the drawn stage's DRC end within about 20 minutes, and the whole sign-off takes far longer.
test: all
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(LAYOUT_CONFIG) -j 1 > build/null_stage.log 2>&1 & layout=$$!; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS); status=$$?; \
	echo "== simulator time of each kind of run"; \
	$(PYTHON) doc/run_times.py build/signoff/azbuf || echo "run times: no report"; \
	wait $$layout; layout_status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== sign-off of the drawn nulling stage"; cat build/null_stage.log; \
	echo "== project tests"; cat build/unit.log; \
	test $$status -eq 0 && test $$layout_status -eq 0 && test $$unit_status -eq 0

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

# Wake-up at the typical corner with a plot of VOUT - VIN. signoff sim also runs the power-on rows'
# wake-ups, and a missed row must not stop the plot, which fails by itself when the nominal run left
# no waveform.
wakeup-plot: all
	-signoff sim $(CONFIG) wakeup --corner tt --samples 0 --at vin=0.35 -j 3 --out build/wakeup-plot
	$(PYTHON) doc/plot_wakeup.py build/wakeup-plot/spec/wakeup/tt_vin_0.35 doc/wakeup_tt.png

# Run the block benches and the wake-up at the crossings of the ranges, outside CI
CROSSINGS := tests/cases/crossings.toml
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs
# The wake-up bench's own EN and supply timing for every row, so the power-on rows fold into one run
NOMINAL_WAKEUP := --at en_at=20u --at en_rise=5n --at vdd_rise=10u --at tstop=1.7m
CROSSING_BLOCKS := blk_bias blk_por blk_pump blk_clkgen blk_main_amp blk_trim_dac blk_null_stage blk_comparator

crossings: all
	mkdir -p build
	signoff sim $(CROSSINGS) $(CROSSING_BLOCKS) --corner $(CROSSING_CORNERS) -j 4 --out build/crossings/blocks \
		2>&1 | tee build/crossings.log
	signoff sim $(CROSSINGS) wakeup --corner $(CROSSING_CORNERS) --samples 0 --at vin=0.2,0.5 $(NOMINAL_WAKEUP) \
		-j 4 --out build/crossings/wakeup 2>&1 | tee -a build/crossings.log
	$(PYTHON) doc/record_runs.py build/crossings.log doc/crossings.txt "make crossings"

# Wake-ups at ss_cold with a main offset of +6 and -6 mV, outside CI
trim-search: all
	$(PYTHON) benches/trim_search.py

clean:
	rm -rf build
