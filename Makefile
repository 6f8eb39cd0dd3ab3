# Knitag build and benches

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) klayout -zz
CELLS := bias csa opamp vbl_opamp tag_core level_up level_down probe_buffer qth_dac
CONFIG := signoff/knitag.toml
CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs,tt_wcs,tt_bcs
CROSSING_BENCHES := droop probe stability noise inl threshold frames qth_dac
BENCHES := frames threshold inl droop probe power noise stability overload power_up vcm_filter pileup qth frames_qth power_qth qth_dac model
BENCH ?= frames
CORNER ?= tt
VIEWS ?= schematic with the extracted tag_core

NETLISTS := $(CELLS:%=build/cells/%.spice)
COSIM := build/rtl/sequencer_cosim.vvp
GDS := build/gds/tag_core.gds
MODEL_RUNS := build/signoff/knitag.sim.model/spec/model

.PHONY: all netlists rtl layout layout-png check test-rtl test-benches logic demo plots sim corners crossings flow model-params records signoff $(BENCHES) clean

all: netlists rtl layout

netlists: $(NETLISTS)

rtl: $(COSIM)

# Netlist a leaf cell with its top .subckt kept
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# Draw the core with the kit's PCells
layout: $(GDS)

$(GDS): layout/tag_core.py
	@mkdir -p build/gds
	$(KLAYOUT) -rd output=$@ -r $<
	@test -s $@ || { echo "KLayout wrote no $@"; exit 1; }

# Plot the drawn core for the documents
layout-png: $(GDS)
	$(KLAYOUT) -rd gds=$(GDS) -rd png=doc/tag_core_layout.png -r doc/plot_layout.py

$(COSIM): rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# Run the project's own tests
check: all test-rtl test-benches

test-rtl: build/rtl/sequencer_tb.vvp
	python3 tests/run_sequencer_test.py $<

test-benches:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Run the logic testbench around the model into build/logic
logic:
	python3 benches/logic.py

# Run one bench at one corner while designing
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

corners: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; done

# Run each block's short testbenches at the corner crossings, outside CI
# qth runs at its three codes, because --samples 0 would leave out the code-15 row with its mismatch samples
crossings: all
	@mkdir -p build/crossings
	failed=""; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 > build/crossings/$$bench.log 2>&1 \
	    || failed="$$failed $$bench"; \
	  cat build/crossings/$$bench.log; \
	done; \
	signoff sim benches/crossings.toml qth --corner $(CROSSINGS) --samples 0 --at code=5,15,50 \
	  > build/crossings/qth.log 2>&1 || failed="$$failed qth"; \
	cat build/crossings/qth.log; \
	test -z "$$failed" || { echo "crossing runs that failed:$$failed"; exit 1; }

# Run the sequencer through the stock OpenROAD flow, outside sign-off
flow:
	FLOW_HOME=$(FLOW_HOME) python3 flow/run_flow.py build/flow

# Decide a few frames at typical and plot them
demo: all
	python3 -m pip install --quiet matplotlib
	signoff sim $(CONFIG) frames --corner tt
	@mkdir -p build/demo
	python3 doc/plot_frames.py build/signoff build/demo/frames_tt.png "$(VIEWS)"

# Extract the model's parameters at every corner and keep them for the records
model-params: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3
	for corner in $(CORNERS); do cp $(MODEL_RUNS)/$$corner/knitag.params model/params/$$corner.params || exit 1; done

# Run the records that use the model, outside CI
records: all
	python3 model/records.py build/records

# Regenerate the committed plots
plots: demo layout-png model-params records
	cp build/demo/frames_tt.png doc/frames_tt.png
	python3 doc/plot_model.py $(MODEL_RUNS) build/records doc

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/tag_core.toml

clean:
	rm -rf build spec
