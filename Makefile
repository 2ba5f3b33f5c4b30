SIGNOFF ?= signoff
CONFIG := signoff/charge_sampler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
JOBS ?=

.PHONY: all main corners crossings mismatch settled unit generated layouts test clean logic flow model-params model-curves

all: generated

# generated netlists
spice/cap_array.spice: tools/gen_cap_array.py
	$(PYTHON) tools/gen_cap_array.py > $@

generated: spice/cap_array.spice

# the whole circuit at typical: gain, image rejection and power
main: generated layouts
	$(SIGNOFF) sim $(CONFIG) main --corner tt --samples 0

# every transistor bench at the three corners, outside ci
corners: generated layouts
	for bench in main oob_iip3 blocker noise cmfb phase_timing; do \
	  for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; done; done

# each block's shortest bench at the crossings of the specification's ranges, outside ci
CROSSINGS := ff_hot_low ss_hot_low ff_cold_high ss_passives_low ff_passives_high
CROSSING_BENCHES := termination_check input_match transconductor_ac cmfb vcmi_loop bias_startup phase_timing phase_startup output_node main
crossings: generated layouts
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim tests/cases/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 $(JOBS) \
	    --out build/signoff/crossings.$$corner; done 2>&1 | tee build/crossings.log

# main with 30 mismatch samples at typical, outside ci
mismatch: generated layouts
	$(SIGNOFF) sim $(CONFIG) main --corner tt --samples 30 $(JOBS) --out build/signoff/mismatch 2>&1 | tee build/mismatch.log

# every measurement window against the same window 300 ns later, at the corners and the crossings, outside ci
SETTLED_CORNERS := tt ss_cold ff_hot $(CROSSINGS)
SETTLED_BENCHES := main_settled trim_settled oob_iip3_settled blocker_settled
settled: generated layouts
	for corner in $(SETTLED_CORNERS); do \
	  $(SIGNOFF) sim tests/cases/settled.toml $(SETTLED_BENCHES) --corner $$corner --samples 0 $(JOBS) \
	    --out build/signoff/settled.$$corner; done 2>&1 | tee build/settled.log

unit:
	$(PYTHON) tools/run_unit_tests.py

# model parameter files of the three corners, which the trim logic's testbench reads, outside ci
model-params: generated layouts
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/signoff/model.$$corner && \
	  cp build/signoff/model.$$corner/spec/model/$$corner/model.params tests/cases/model_params/$$corner.params || exit 1; done

# the model's gain against frequency and code, and out-of-band IIP3 against offset, at tt, outside ci
model-curves:
	$(PYTHON) tools/model_bench.py curves --params tests/cases/model_params/tt.params

# the trim logic in icarus around the model, and its reset test
logic:
	$(PYTHON) tools/logic_bench.py

# the trim logic through the stock flow, timed at its slow and fast corners
flow:
	$(PYTHON) tools/flow_bench.py

layouts: layout-switch_bank layout-transconductor build/extracted/transconductor.merged.spice

# the extracted transconductor with its fingers joined, which the macro's benches simulate;
# magic's netlist has one device per finger and runs about 30 times slower
build/extracted/transconductor.merged.spice: build/layout/transconductor.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/transconductor.toml transconductor
	$(PYTHON) tools/merge_fingers.py build/extracted/transconductor.spice $@

# every configuration in signoff/, one after another, each with every core
# the drawn blocks' configurations run on one core each beside the macro's, which uses every
# core, and their logs follow the macro's
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
test: generated layouts unit
	mkdir -p build/test
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run -j 1 $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$status

clean:
	rm -rf build

# drawn blocks, each from its own Magic script on the kit's device generators
.PHONY: layout-switch_bank layout-transconductor
layout-switch_bank: build/layout/switch_bank.gds
layout-transconductor: build/layout/transconductor.gds

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	test -s $@
