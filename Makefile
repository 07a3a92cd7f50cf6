PYTHON ?= python3
LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build gmid seq logic flow netlists layout model picture sim test pytest signoff crossings codemap datasheet clean

all: build

build: gmid seq netlists layout model

# SIZING TABLES
gmid: build/gmid/.done
build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py
	touch $@

# SEQUENCER
seq: build/seq/seq.spice build/seq/seq.vvp
build/seq/seq_mapped.v: rtl/seq.sv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -p "read_liberty -lib $(LIB); \
	  read_slang rtl/seq.sv --top seq; synth -top seq -flatten; dfflibmap -liberty $(LIB); \
	  opt -purge; abc -liberty $(LIB) -dont_use sky130_fd_sc_hd__lpflow_*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; write_verilog -noattr -noexpr $@"
build/seq/seq.spice: build/seq/seq_mapped.v tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py $< $@
build/seq/seq.vvp: rtl/seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/seq.sv

# SEQUENCER CHECKS
# The same scripts are the command benches seq and flow of the sign-off configuration.
logic: seq
	tb/run_seq.sh

flow:
	flow/seq.sh

# GENERATED NETLISTS
# The committed DAC netlist must equal what its script types out.
netlists:
	mkdir -p build/netlists
	$(PYTHON) tools/gen_idac.py build/netlists/idac.spice
	cmp build/netlists/idac.spice spice/idac.spice

# CORE LAYOUT
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	$(PYTHON) layout/core.py

# VERILOG-A MODEL
model: build/model/ccta.osdi
build/model/ccta.osdi: model/ccta.va
	mkdir -p build/model
	openvaf model/ccta.va -o $@

# LAYOUT PICTURE
# doc/core_layout.png is made from the built GDS by this target and committed.
picture: layout
	klayout -b -r tools/render_layout.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png

# MAIN JOB: the whole circuit at the 1 MHz, Q = 1 code, typical corner
sim: build
	signoff sim signoff/kulbiquad.toml ac --corner tt
	signoff sim signoff/kulbiquad.toml thd --corner tt
	signoff sim signoff/kulbiquad.toml power --corner tt

# CROSSINGS, OUTSIDE CI
# Each block's short bench once at every crossing of the ranges. The logs are
# read into doc/crossings.rst, failures too.
CROSSING_BENCHES := ac span idac stab startup pd thd
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low_vdd ss_low_rc ff_high_rc
crossings: build
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSING_CORNERS); do \
	      signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench $$corner: exit $$?" >> build/crossings/$$bench.$$corner.log; \
	    done ) & \
	done; wait
	@cat build/crossings/*.log | grep -E "^(row|[a-z_]+ [a-z_]+:)" || true

# CODE MAP, OUTSIDE CI
# The model is characterised on the extracted core at each corner by the model
# bench, then run over every code. Writes build/codemap/codemap.csv.
CODEMAP_CORNERS := tt ss_cold ff_hot
MODEL_RUNS := build/signoff/kulbiquad.sim.model/spec/model
# signoff sim judges every row at the corner it is given, so the tt-only own row
# on the model's f0 reads as missed at the other corners and the exit status
# says nothing here. A model run is taken when its command printed its f0.
codemap: build
	@for corner in $(CODEMAP_CORNERS); do \
	  signoff sim signoff/kulbiquad.toml model --corner $$corner; \
	  grep -q "^f0_model_khz = " $(MODEL_RUNS)/$$corner/command.log || \
	    { echo "codemap: the model bench printed no f0 at $$corner"; exit 1; }; \
	  mkdir -p build/codemap/$$corner; \
	  cp $(MODEL_RUNS)/$$corner/header.spice $(MODEL_RUNS)/$$corner/model_params.spice \
	    $(MODEL_RUNS)/$$corner/model_params.txt build/codemap/$$corner/ || exit 1; \
	done
	$(PYTHON) model/codemap.py build/codemap

# DATASHEET CURVES, OUTSIDE CI
# Nominal runs at tt (noise also at ss_cold and ff_hot), then the plots into doc/.
DATASHEET := signoff/datasheet/datasheet.toml
datasheet: build codemap
	signoff sim $(DATASHEET) bp_codes --corner tt --samples 0
	signoff sim $(DATASHEET) thd_sweep --corner tt --samples 0
	signoff sim $(DATASHEET) wake --corner tt --samples 0
	signoff sim $(DATASHEET) noise --corner tt,ss_cold,ff_hot --samples 0 -j 3
	$(PYTHON) tools/datasheet.py

# CI
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
