# bagra build and verification targets

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/bagra.toml
CORNER ?= tt
export TMPDIR := /tmp

# the post steps that signoff starts call python3, so the project's environment goes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

RTL_LOGIC := rtl/bagra_logic.sv rtl/bagra_testmode.sv rtl/bagra_encoder.sv
# the kit's clock gate, read where it lies
KIT_VERILOG := $(addprefix -l $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

.PHONY: all build venv tables logic synth layout reduced rules plots datasheet-plots size-refbuf logic-bench flow-bench test signoff sim crossings clean

all: build

build: venv tables logic synth layout reduced

# Python environment of the measurement code and the model
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest gdstk
	touch $@

# gm/ID and inverter delay tables at every corner
tables: build/tables/tt_nmos.csv

build/tables/tt_nmos.csv: $(VENV)/ready scripts/tables.py bagra/spice.py signoff/bagra.limits.toml
	$(PYTHON) scripts/tables.py --out build/tables

# logic: co-simulation image for d_cosim, and the synthesised netlist for power
logic: build/logic/bagra_cosim.vvp

# the wrapper goes first, so its timescale carries to the modules after it
build/logic/bagra_cosim.vvp: rtl/bagra_cosim.sv $(RTL_LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s bagra_cosim $^ $(KIT_VERILOG)

synth: build/synth/bagra_logic.v

build/synth/bagra_logic.v: scripts/synth_logic.tcl $(RTL_LOGIC)
	mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c scripts/synth_logic.tcl

logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/tb.vvp -s tb_bagra_logic tests/logic/tb_bagra_logic.sv $(RTL_LOGIC) $(KIT_VERILOG)
	vvp -n build/logic/tb.vvp

# stock OpenROAD flow of the logic in build/flow, then route violations and slack at the slow and fast corners
flow-bench:
	scripts/flow/run.sh $(RTL_LOGIC)

# drawn cells from the kit's PCells, one at a time in KLayout, and the project's own rule script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
DRAWN := bagra_slice_p bagra_slice_n bagra_ladder_tail bagra_ladder_top bagra_slice_array
layout: build/gds/bagra_slice_p.gds build/gds/bagra_slice_n.gds build/gds/bagra_ladder_tail.gds build/gds/bagra_slice_array.gds

build/gds/bagra_slice_p.gds: $(VENV)/ready circuits/bagra_slice_p.spice scripts/layout/slice_p.py scripts/layout/netlist.py scripts/layout/drawing.py scripts/layout/pcells.py
	$(PYTHON) scripts/layout/slice_p.py

build/gds/bagra_slice_n.gds: build/gds/bagra_slice_p.gds circuits/bagra_slice_n.spice scripts/layout/slice_n.py
	$(PYTHON) scripts/layout/slice_n.py

build/gds/bagra_slice_array.gds: build/gds/bagra_slice_n.gds build/gds/bagra_ladder_tail.gds circuits/bagra_slice_array.spice scripts/layout/array.py
	$(PYTHON) scripts/layout/array.py

build/gds/bagra_ladder_tail.gds: $(VENV)/ready scripts/layout/ladder.py scripts/layout/slice_p.py scripts/layout/pcells.py
	$(PYTHON) scripts/layout/ladder.py

# Reduced extraction of the slices for the converter's benches: Magic's netlist from signoff,
# the schematic's devices with the drawn junctions, small couplings folded to ground
reduced: build/reduced/bagra_slice_p.spice build/reduced/bagra_slice_n.spice

build/reduced/%.spice: build/gds/%.gds circuits/%.spice scripts/layout/reduce.py scripts/layout/netlist.py
	$(SIGNOFF) extract signoff/$(subst bagra_,,$*).toml $*
	$(PYTHON) scripts/layout/reduce.py $* build/extracted/$*.spice $@

rules: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) scripts/layout/rules.py build/gds/$$cell.gds $$cell || exit 1; done

# the layout plots in doc/
plots: layout
	$(KLAYOUT_PYTHON) scripts/layout/plot.py

# the datasheet's plots from the run folders of a sign-off run
RUN ?= build/signoff/bagra
datasheet-plots: venv
	$(PYTHON) scripts/datasheet_plots.py --ramp $(RUN)/spec/ramp/tt_sample_1 \
		--convert $(RUN)/spec/convert/tt $(RUN)/spec/convert/ss_cold $(RUN)/spec/convert/ff_hot \
		--model $(RUN)/spec/model/tt_sample_1 --out doc

# particle-swarm sizing of the reference buffer, record in runs/size_refbuf
size-refbuf: venv tables
	$(PYTHON) scripts/size_refbuf.py --particles 10 --iterations 8 --seed 11 --workers 2 --out runs/size_refbuf

# every configuration runs, and the target fails if any of them did
CONFIGS := $(CONFIG) signoff/slice_p.toml signoff/slice_n.toml
test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

signoff: build
	$(SIGNOFF) run $(CONFIG)

# Whole converter at one corner, printing the codes. signoff sim exits non-zero when a row
# misses, so its status is left to the codes listing, which fails when the run wrote no record.
sim: build
	rm -rf build/signoff/bagra.sim.convert
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) || echo "convert: a row missed or the run failed (see above)"
	$(PYTHON) -m bagra.post codes build/signoff/bagra.sim.convert/spec/convert/$(CORNER) $(CORNER)

# each block's shortest bench at the crossings of the ranges, the drawn slices' too, record in runs/crossings.md
CROSSINGS := ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: build
	$(SIGNOFF) sim scripts/crossings.toml decision inmux refbuf --corner $(CROSSINGS) -j 4
	$(SIGNOFF) sim scripts/crossings_slice_p.toml decision --corner $(CROSSINGS) -j 4
	$(SIGNOFF) sim scripts/crossings_slice_n.toml decision --corner $(CROSSINGS) -j 4

clean:
	rm -rf build/tables build/logic build/synth build/signoff build/gds build/layout $(VENV)
