PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= decide
CORNER ?= tt
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TRIP_CODES := 0,4,8,12,16,20,24,28,31,32,33,36,40,44,48,52,56,60,63

.PHONY: all build rtl layout test unit signoff sim pending margins crossings offset-statistics trim-statistics plots plot-layouts \
	plot-preamp plot-trip plot-delay clean

all: build

build: rtl layout

layout: $(LAYOUTS:%=build/layout/%.gds)

# each script draws its cell in the working folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null
	test -s $@

rtl: build/rtl/trim_sar.vvp build/rtl/trim_sar.json

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/trim_sar.json: rtl/trim_sar.sv
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top trim_sar; check -assert; write_json $@"

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

sim: build
	signoff sim signoff/comparator.toml $(BENCH) --corner $(CORNER)

# saturation margins of the preamp's devices at the five corners, read by instance name from the schematic
margins:
	signoff sim signoff/preamp_margins.toml preamp_margins --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5

# outside CI: each block's shortest bench at the crossings of the ranges, and the untrimmed offset over
# 100 seeds, both written under doc/
crossings: build
	$(PYTHON) sweeps/record.py crossings

offset-statistics: build
	$(PYTHON) sweeps/record.py offset

# outside CI: the model bench at tt, then trim_sar around the model over 1,000 seeded offsets
# (doc/trim_statistics_results.rst)
trim-statistics: build
	$(PYTHON) sweeps/trim_statistics.py

# the PNGs in doc/plots/ are generated here, so change their scripts and never the PNGs
plots: plot-layouts plot-preamp plot-trip plot-delay

# layout pictures, drawn by KLayout's Python module
plot-layouts: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) doc/plots/layout_png.py build/layout/$$cell.gds || exit 1; done

plot-preamp: layout
	signoff sim sweeps/plots.toml preamp_response --corner tt -j 1 --out build/plots/preamp_response
	$(PYTHON) doc/plots/preamp_response.py build/plots/preamp_response

# one code a run, three at a time
plot-trip: layout
	signoff sim sweeps/plots.toml trip_code --corner tt --at code=$(TRIP_CODES) -j 3 --out build/plots/trip_code
	$(PYTHON) doc/plots/trip_code.py build/plots/trip_code

plot-delay: layout
	signoff sim signoff/comparator.toml model --corner tt -j 3 --out build/plots/model
	$(PYTHON) doc/plots/delay_overdrive.py build/plots/model

clean:
	rm -rf build spec
