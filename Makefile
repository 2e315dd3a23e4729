NGSPICE ?= ngspice
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

RTL := rtl/jinbridge_sar.sv rtl/jinbridge_cosim.sv
COSIM_DIR := build/cosim
COSIM_PAIRS := 1 8

SPECTRUM_CORNERS ?= typ slow_cold fast_hot
SPECTRUM_CONVERSIONS ?= 64
SPECTRUM_FIGURES := $(foreach corner,$(SPECTRUM_CORNERS),build/spectrum/$(corner).txt)

.PHONY: all cosim layout layout_plot test convert model logic flow crossings spectrum clean

all: cosim layout

test: cosim
	$(PYTHON) -m pytest -q tests

# The main job at the typical corner. The supply is named, because sim would otherwise also run
# the low-supply rows' 1.08 V at typ.
convert: cosim layout
	signoff sim signoff/jinbridge.toml convert --corner typ --at vdd=1.2

model: layout
	signoff sim signoff/jinbridge.toml model --corner typ --samples 0

cosim: $(foreach pairs,$(COSIM_PAIRS),$(COSIM_DIR)/jinbridge_cosim_pairs$(pairs).so)

# The shim from ngspice tests output bits with (1 << i), which is wrong past bit 30 of a
# 64-bit port, so a patched copy is built from $(COSIM_DIR); vlnggen looks in ./src first.
# vlnggen names the library after a .v source and finds none among .sv files, so it writes .so.
# The library is renamed into place, because a running ngspice maps the old file.
$(COSIM_DIR)/jinbridge_cosim_pairs%.so: $(RTL)
	rm -rf $(COSIM_DIR)/pairs$*
	mkdir -p $(COSIM_DIR)/pairs$*
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_DIR)/pairs$*/src
	sed -i 's/(1 << /(1ULL << /g' $(COSIM_DIR)/pairs$*/src/verilator_shim.cpp
	cd $(COSIM_DIR)/pairs$* && $(NGSPICE) vlnggen -- -Wall -GPAIRS=$* --top-module jinbridge_cosim \
		$(abspath $(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $(COSIM_DIR)/pairs$*/.so || (cat $(COSIM_DIR)/pairs$*/vlnggen.log; echo "vlnggen made no library"; false)
	cp $(COSIM_DIR)/pairs$*/.so $@.new
	mv $@.new $@

# each block's shortest bench at the crossings of the specified ranges, outside CI
crossings: cosim layout
	$(PYTHON) -m jinbridge.crossings

# The whole converter on a sine near Nyquist at each corner, the corners side by side, outside CI.
# A shorter record makes a trial run, for example SPECTRUM_CORNERS=typ SPECTRUM_CONVERSIONS=8.
spectrum: cosim layout
	rm -rf build/spectrum
	$(MAKE) -j3 $(SPECTRUM_FIGURES)
	$(PYTHON) doc/spectrum_table.py $(SPECTRUM_FIGURES) > build/spectrum/table.rst
	cat build/spectrum/table.rst

build/spectrum/%.txt:
	mkdir -p build/spectrum
	signoff sim spectrum/jinbridge_spectrum.toml spectrum --corner $* -D conversions=$(SPECTRUM_CONVERSIONS) \
		--out build/spectrum/$* > build/spectrum/$*.log 2>&1 || (cat build/spectrum/$*.log; false)
	cp build/spectrum/$*/spec/spectrum/$*/command.log $@

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/dac_array.py

layout_plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/plot.py

logic:
	$(PYTHON) -m jinbridge.logic

# the sequencer through the stock OpenROAD flow in build/flow
flow:
	$(PYTHON) -m jinbridge.flow

clean:
	rm -rf build obj_dir
