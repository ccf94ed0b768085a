# azbuf build and checks

PYTHON ?= python3
CONFIG := signoff/azbuf.toml
GMID_TABLES := build/gmid/lv_nmos.csv build/gmid/lv_pmos.csv build/gmid/hv_nmos.csv build/gmid/hv_pmos.csv

.PHONY: all gmid rtl test unit signoff wakeup-plot clean

all: gmid rtl

# Generate the gm/ID tables from the kit
gmid: $(GMID_TABLES)

$(GMID_TABLES) &: gmid/gmid.py
	$(PYTHON) gmid/gmid.py --out build/gmid

# Compile the sequencer for co-simulation
rtl: build/rtl/azctl

build/rtl/azctl: rtl/azctl.sv rtl/azctl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/azctl.sv rtl/azctl_cosim.sv

# Run the project's own tests beside the sign-off, because both are long simulations
test: all
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== project tests"; cat build/unit.log; \
	test $$status -eq 0 && test $$unit_status -eq 0

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# Wake-up at the typical corner with a plot of VOUT - VIN
wakeup-plot: all
	signoff sim $(CONFIG) wakeup --corner tt --samples 0 --at vin=0.35 --out build/wakeup-plot
	$(PYTHON) doc/plot_wakeup.py build/wakeup-plot/spec/wakeup/tt_vin_0.35 doc/wakeup_tt.png

clean:
	rm -rf build
