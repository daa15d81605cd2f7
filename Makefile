CONFIG := signoff/scout_bias.toml
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all layout extract picture calibrate crossings flow model-accuracy unit signoff datasheet results test clean

all: logic layout extract

include rtl/logic.mk
include model/model.mk

# drawn array: Magic from the kit's device generators, then a picture for the notes
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dac_array.mag

build/layout/dac_array.mag: layout/dac_array.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dac_array.tcl </dev/null >magic.log 2>&1
	grep -A3 "^magic drc" build/layout/magic.log
	grep -q "^wrote dac_array" build/layout/magic.log

# the whole-circuit benches' view of the drawn array
extract: build/extracted/dac_array_reduced.spice

build/extracted/dac_array_reduced.spice: build/layout/dac_array.mag layout/reduce_extracted.py cells/dac_array.spice
	signoff extract signoff/scout_bias_array.toml dac_array
	$(PYTHON) layout/reduce_extracted.py build/extracted/dac_array.spice $@

picture: build/layout/dac_array.mag
	klayout -zz -r layout/picture.py -rd gds=build/layout/dac_array.gds -rd png=doc/dac_array.png

calibrate: all
	signoff sim $(CONFIG) calibrate --corner typ --samples 0

# the crossings of the ranges, outside CI; the results are kept in doc/design_notes.rst
crossings: all
	signoff sim benches/crossings.toml calibrate recal vref_stuck iref_open supply wakeup startup stability \
	    bias_dc ramp_errors ramp_leakage comparator_delay array_stability array_settle \
	    array_handover arbiter --corner fast_low,slow_passive_fast,fast_passive_slow --samples 0

# the logic blocks through the kit's stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# the model's calibrated accuracy over 1,002 chips, outside CI: each its own mismatch seed, iref over
# 18 to 22 uA, the parameters of one locked corner (model/params_CORNER.txt, from the model bench);
# the histogram goes to doc/model_accuracy.png, needs matplotlib, and the figures are in the design notes
model-accuracy: model-vvp
	$(PYTHON) model/accuracy.py --runs 1002 --png doc/model_accuracy.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "signoff/pending, the items not met or not built yet:"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/scout_bias_array.toml

# the datasheet's curves from one sign-off run; CI draws them into build/ so that the script cannot rot,
# and the committed ones in doc/ name the run they came from
DATASHEET_RUN   ?= build/signoff/scout_bias
DATASHEET_LABEL ?= the sign-off run in $(DATASHEET_RUN)
DATASHEET_OUT   ?= build/datasheet

datasheet:
	$(PYTHON) doc/plots.py $(DATASHEET_RUN) "$(DATASHEET_LABEL)" $(DATASHEET_OUT)

# the results table of the README and the datasheet, from the same run
results:
	$(PYTHON) doc/results.py "$(DATASHEET_LABEL)" $(DATASHEET_RUN) build/signoff/scout_bias_array

test: unit logic-smoke signoff datasheet

clean:
	rm -rf build
