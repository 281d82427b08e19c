PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
MAGIC ?= magic
VERILATOR ?= verilator
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IP_RUN := build/signoff/aegrng.sim.ip/spec/ip/tt

.PHONY: test unit layout extracted model signoff pending ip long crossings layout-plot datasheet clean

test: unit layout signoff pending

unit:
	$(PYTHON) -m unittest discover -s scripts -p 'test_*.py'

# the core, drawn by the kit's device generators
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/drawing.tcl spice/core.sp spice/gm_cell.sp spice/gm_bias.sp spice/chua_diode.sp
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null
	test -s $@

# the drawn core as the IP's runs simulate it: Magic's netlist with its parallel fingers merged
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds layout/extract.toml scripts/merge_parallel.py
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) scripts/merge_parallel.py build/extracted/core.spice $@

# the transconductor unit, drawn by the kit's device generators, and its netlist as signoff
# extracts it; the unit's configuration needs the layout, so the sign-off run builds it
.PHONY: unit-layout unit-extracted
unit-layout: build/layout/unit.gds

build/layout/unit.gds: layout/unit.tcl layout/drawing.tcl spice/gm_unit.sp
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/unit.tcl </dev/null
	test -s $@

unit-extracted: build/layout/unit.gds
	$(SIGNOFF) extract signoff/unit.toml gm_unit

signoff: unit-layout

# the real-number model under Verilator, with the testbench that the benches run
model: build/model/obj/Vmodel_tb

build/model/obj/Vmodel_tb: model/aegrng_model.sv model/model_tb.sv
	mkdir -p build/model
	$(VERILATOR) --binary --timing -O3 -Wno-fatal --top-module model_tb -Mdir build/model/obj \
	    -CFLAGS -O3 model/aegrng_model.sv model/model_tb.sv
	test -x $@

signoff: layout extracted model
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

ip: layout extracted
	$(SIGNOFF) sim signoff/aegrng.toml ip --corner tt -j 1
	cd scripts && $(PYTHON) plot_attractor.py ../$(IP_RUN)/ip.dat ../doc/attractor_tt.png

# 200 us of the whole IP at each corner, for the time x spends above VCM
long: layout extracted
	-$(SIGNOFF) sim signoff/aegrng.toml ip --corner tt,ss,ff --at tstop=200u -j 3 --out build/long
	$(PYTHON) scripts/record_runs.py long doc/long_runs.md build/long

# each block's shortest bench once at the crossings of the ranges
crossings: layout extracted
	-$(SIGNOFF) sim signoff/crossings/aegrng.toml gm gmb diode xnet bias hold buffer slicer params ip --corner ss_reslow,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/crossings
	-$(SIGNOFF) sim signoff/crossings/aegrng.toml bias --corner ss,ff --at fixed_iref=1 -j 2 --out build/crossings_fixed
	$(PYTHON) scripts/record_runs.py crossings doc/crossings.md build/crossings build/crossings_fixed

# the datasheet, its tables and plots from the last sign-off run, which it describes as it is
datasheet:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/datasheet.py build/signoff/aegrng --core-run build/signoff/core --out doc

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build
