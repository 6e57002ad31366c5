NGSPICE_SHARE ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice)
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
COSIM := build/cosim
include model/model.mk

.PHONY: all cosim layout test signoff check convert crossings dac-rules plots clean

all: cosim layout model

# LOGIC FOR D_COSIM
# vlnggen names its library after a .v argument, so it gets a link, and its shim
# gets the changes of rtl/cosim_shim.sed: bits past 31, and the first outputs that
# d_cosim could drop.
cosim: $(COSIM)/sar_cosim.so

$(COSIM)/shim/verilator_shim.cpp: $(NGSPICE_SHARE)/scripts/src/verilator_shim.cpp rtl/cosim_shim.sed
	mkdir -p $(COSIM)/shim
	cp -r $(NGSPICE_SHARE)/scripts/src/ngspice $(NGSPICE_SHARE)/scripts/src/verilator_main.cpp $(COSIM)/shim/
	sed -f rtl/cosim_shim.sed $< > $@

$(COSIM)/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv $(COSIM)/shim/verilator_shim.cpp
	rm -rf $(COSIM)/sar_cosim_obj_dir $@
	ln -sf ../../rtl/sar_cosim.sv $(COSIM)/sar_cosim.v
	echo "setcs sourcepath = ( $(abspath $(COSIM)/shim) \$$sourcepath )" > $(COSIM)/.spiceinit
	cd $(COSIM) && ngspice vlnggen sar_cosim.v ../../rtl/sar_logic.sv > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	test -f $@ || (tail -20 $(COSIM)/vlnggen.log; false)

# DAC ARRAY LAYOUT
# klayout.db comes with the kit's Python, not with the system's
PYTHON_EXE ?= python3
layout: build/gds/dac_array.gds

build/gds/dac_array.gds: layout/dac_array.py layout/dac_rules.toml spice/dac_array.spice scripts/dac_sweep.py
	$(PYTHON_EXE) layout/dac_array.py

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; signoff run $$config || exit 1; \
	done

check: test signoff

# the four offsets side by side when run alone; signoff prints the figures and
# the bench's log the codes
convert: all
	CONVERT_JOBS=4 signoff sim signoff/yelcap_sar.toml convert --corner tt --out build/convert_tt
	@cat build/convert_tt/spec/convert/tt/command.log

# BLOCK BENCHES AT THE CROSSING CORNERS
# outside CI; writes doc/notes/crossings.md
crossings: all
	python3 scripts/crossings.py

# PARASITIC BOUNDS OF THE SPLIT DAC
dac-rules:
	python3 scripts/dac_sweep.py

# RESOLUTION OF THE CONVERTER DECKS
# outside CI; bisects the transitions next to levels 448 and 576 at three corners
# under each setting and its fourfold tightening, until one setting holds them
# within 1/32 LSB (build/resolution/results.json)
.PHONY: resolution
resolution: all
	python3 scripts/resolution_study.py

# SUPPLY-NOISE SHIFTS
# outside CI; bisects the transitions beside the supply-noise inputs, quiet and in
# eight noise conditions, to 1/16 LSB at three corners side by side, and writes the
# note on supply-noise shifts (build/supply_noise_shifts/CORNER)
SHIFT_CORNERS ?= tt ss_1v62_m40 ff_1v98_125
.PHONY: supply-noise-shifts
supply-noise-shifts: all
	printf '%s\n' $(SHIFT_CORNERS) | xargs -P 3 -I{} python3 scripts/supply_noise_shifts.py --corner {}

# SUPPLY-NOISE MARGIN
# outside CI; the half-LSB rows of benches/noise_margin.toml at three corners side
# by side, each with its two mismatch draws (build/noise_margin/CORNER)
.PHONY: noise-margin
noise-margin: all
	mkdir -p build/noise_margin
	printf '%s\n' $(SHIFT_CORNERS) | xargs -P 3 -I{} sh -c 'signoff sim benches/noise_margin.toml supply_noise_half --corner {} --out build/noise_margin/{} > build/noise_margin/{}.log 2>&1; status=$$?; cat build/noise_margin/{}.log; exit $$status'

# every row and fault of benches/noise_margin.toml, those of the main configuration
# with them: the faults check takes its clean figures from the spec check of the
# same run
.PHONY: noise-margin-signoff
noise-margin-signoff: all
	signoff run benches/noise_margin.toml

# DNL AT THE MAJOR CARRIES, OUTSIDE CI
# dnl-margin: the DNL rows of benches/dnl_margin.toml at the three corners and in
# the two mismatch draws at tt (build/dnl_margin). dnl-margin-signoff: every row
# and fault of that configuration, those of the main configuration with them.
# dnl-check: transitions 511 and 512 at tt bisected plainly to 1/64 LSB beside the
# DNL bench, which must agree within 1/16 LSB (build/dnl_check).
.PHONY: dnl-margin dnl-margin-signoff dnl-check
dnl-margin: all
	signoff sim benches/dnl_margin.toml dnl --samples 2 --out build/dnl_margin
dnl-margin-signoff: all
	signoff run benches/dnl_margin.toml
dnl-check: all
	signoff sim benches/dnl_margin.toml dnl dnl_plain --corner tt --samples 0 --out build/dnl_check
	python3 scripts/dnl_bench.py --compare build/dnl_check/spec/dnl/tt/command.log build/dnl_check/spec/dnl_plain/tt/command.log

# DATASHEET PLOTS
# from the last whole signoff run
plots:
	python3 scripts/plot_linearity.py
	python3 scripts/plot_model.py

clean:
	rm -rf build
