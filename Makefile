# bagra build and verification targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bagra.toml
CORNER ?= tt
export TMPDIR := /tmp

RTL_LOGIC := rtl/bagra_logic.sv rtl/bagra_encoder.sv

.PHONY: all build tables logic synth size-refbuf logic-bench test signoff sim clean

all: build

build: tables logic synth

# gm/ID and inverter delay tables at every corner
tables: build/tables/tt_nmos.csv

build/tables/tt_nmos.csv: scripts/tables.py bagra/spice.py signoff/bagra.limits.toml
	$(PYTHON) scripts/tables.py --out build/tables

# logic: co-simulation image for d_cosim, and the synthesised netlist for power
logic: build/logic/bagra_cosim.vvp

# the wrapper goes first, so its timescale carries to the modules after it
build/logic/bagra_cosim.vvp: rtl/bagra_cosim.sv $(RTL_LOGIC)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s bagra_cosim $^

synth: build/synth/bagra_logic.v

build/synth/bagra_logic.v: scripts/synth_logic.tcl $(RTL_LOGIC)
	mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c scripts/synth_logic.tcl

logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/tb.vvp -s tb_bagra_logic tests/logic/tb_bagra_logic.sv $(RTL_LOGIC)
	vvp -n build/logic/tb.vvp

# particle-swarm sizing of the reference buffer, record in runs/size_refbuf
size-refbuf: tables
	$(PYTHON) scripts/size_refbuf.py --particles 10 --iterations 8 --seed 11 --workers 2 --out runs/size_refbuf

test: build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

signoff: build
	$(SIGNOFF) run $(CONFIG)

# whole converter at one corner, printing the codes
sim: build
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)
	$(PYTHON) -m bagra.post codes build/signoff/bagra.sim.convert/spec/convert/$(CORNER) $(CORNER)

clean:
	rm -rf build/tables build/logic build/synth build/signoff
