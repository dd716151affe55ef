# citrel build and benches

CORNER ?= tt
CONFIG := signoff/citrel.toml
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCHES := pulse inl leakage enc trim trimsweep wakeup power powerdown stability startup unit branch model seq_tb seq_flow

.PHONY: all build layout core sim trim model crossings supply spectrum datasheet test signoff check clean

all: build

build: build/seq/citrel_seq.spice build/seq/citrel_seq_gates.spice build/cells/citrel_core.spice build/benches/enc_companions.sp \
  build/benches/poly_bodies.sp build/benches/clock.sp build/benches/train.sp \
  build/benches/supply_clock.sp build/gds/citrel_core.gds build/cells/citrel_core_extracted.spice

# sequencer netlist
build/seq/citrel_seq.json: rtl/citrel_seq.sv
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -p "read_verilog -sv $<; \
	  synth -top citrel_seq -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *_0; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  stat -liberty $(LIBERTY); \
	  write_json $@; write_verilog -noattr build/seq/citrel_seq.v"

build/seq/citrel_seq.spice: build/seq/citrel_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py --cells $(CELLS_SPICE) $< $@

# gate-level sequencer in XSPICE primitives for the pulse and wake-up benches
build/seq/citrel_seq_gates.spice: build/seq/citrel_seq.json scripts/seq_xspice.py scripts/seq_spice.py
	$(PYTHON) scripts/seq_xspice.py --liberty $(LIBERTY) --cells $(CELLS_SPICE) $< $@

# core netlist, compared with the committed one by signoff
build/cells/citrel_core.spice: scripts/make_core.py
	mkdir -p build/cells
	$(PYTHON) scripts/make_core.py $@

# noise companions and body list of the poly resistors, compared with the committed ones by signoff
# The drawn core's body is named in its extracted netlist.
build/benches/enc_companions.sp build/benches/poly_bodies.sp &: scripts/make_companions.py $(wildcard cells/*.spice) \
  build/cells/citrel_core_extracted.spice
	mkdir -p build/benches
	$(PYTHON) scripts/make_companions.py --bodies build/benches/poly_bodies.sp build/benches/enc_companions.sp

# bench clock with every edge written out, compared with the committed one by signoff
build/benches/clock.sp: scripts/clock_pwl.py
	mkdir -p build/benches
	$(PYTHON) scripts/clock_pwl.py $@

# clock of the supply bench, VDD switched by its unit level, compared with the committed one by signoff
build/benches/supply_clock.sp: scripts/clock_pwl.py
	mkdir -p build/benches
	$(PYTHON) scripts/clock_pwl.py --cycles 2900 --node CLKU --high 1 $@

# charge train of the analog benches, compared with the committed one by signoff
build/benches/train.sp: scripts/train_pwl.py
	mkdir -p build/benches
	$(PYTHON) scripts/train_pwl.py $@

# core layout, drawn with KLayout's Python module
layout: build/gds/citrel_core.gds

build/gds/citrel_core.gds: scripts/draw_core.py scripts/core_caps.py scripts/core_devices.py
	$(PYTHON) scripts/draw_core.py $@

# extracted core for the channel benches, without the tied-off dummies
build/cells/citrel_core_extracted.spice: build/gds/citrel_core.gds scripts/drop_dummies.py
	mkdir -p build/cells
	signoff extract signoff/citrel_core.toml citrel_core
	$(PYTHON) scripts/drop_dummies.py build/extracted/citrel_core.spice $@

# the core's checks, its extracted unit bench, and its picture for the documents
core: build/gds/citrel_core.gds
	signoff run signoff/citrel_core.toml
	$(PYTHON) scripts/plot_core.py build/gds/citrel_core.gds doc/citrel_core.png --pixels 700

sim: build
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

trim: build
	signoff sim $(CONFIG) trim --corner $(CORNER)

# the model's block runs and fit at one corner; its parameters serve the spectrum and the datasheet
model: build
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p build/model/$(CORNER)
	cp build/signoff/citrel.sim.model/spec/model/$(CORNER)/parameters.json build/model/$(CORNER)/parameters.json

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := unit startup stability leakage
crossings: build
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim crossings/citrel.toml $$bench --corner $$corner 2>&1 | tee build/crossings/$$bench.$$corner.txt; \
	  done; \
	done

# whole circuit through a supply ramp with EN high and a 100 mV step, outside CI
# Each corner takes over an hour of CPU. Its run folder is kept under build/supply/CORNER.
SUPPLY_CORNERS := tt ss ff
supply: build
	@mkdir -p build/supply
	@for corner in $(SUPPLY_CORNERS); do \
	  echo "== supply at $$corner"; \
	  signoff sim supply/citrel.toml supply --corner $$corner --out build/supply/$$corner 2>&1 | tee build/supply/supply.$$corner.txt; \
	done

# pulse-height spectrum from the model fitted at tt, outside CI
spectrum: build/model/tt/parameters.json
	$(PYTHON) -m citrel.spectrum --parameters build/model/tt/parameters.json --output build/spectrum

build/model/tt/parameters.json:
	$(MAKE) model CORNER=tt

# datasheet from the last sign-off run, the model at tt and the spectrum, outside CI
datasheet:
	$(PYTHON) scripts/datasheet.py

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# the full test: unit tests, every sign-off configuration, then what is still open
check: build
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
