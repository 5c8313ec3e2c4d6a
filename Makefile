IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIG = signoff/faitrim.toml

# Python packages live in build/venv, made from requirements.txt on first use. The command
# benches of the sign-off call python3, so the venv goes first on PATH for every recipe.
VENV = build/venv
BASE_PYTHON ?= python3
PYTHON = $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = build/layout/npn_array.gds build/layout/ota_input.gds

RTL_SOURCES = rtl/faitrim_cal.sv
COSIM_SOURCES = $(RTL_SOURCES) benches/inc/faitrim_cal_cosim.sv

.PHONY: all rtl venv gds layout snapshots trim settle flow dice test signoff review crossings plots clean

# main job: trim search and the whole reference at the typical corner
all: trim settle

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the image that ngspice's d_cosim loads
rtl: build/rtl/faitrim_cal.vvp

build/rtl/faitrim_cal.vvp: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s faitrim_cal_cosim -o $@ $(COSIM_SOURCES)

# the drawn core: Magic writes each GDS from its script, and the npn array is extracted for the benches
gds: $(LAYOUTS)

layout: gds build/layout/npn_array_pex.spice

# Magic stops reading a script at its first error and still exits 0, so the GDS is
# removed first and must exist afterwards.
build/layout/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# the npn array as simulated: Magic's extraction with the kit's self-heating off, as in the schematic
build/layout/npn_array_pex.spice: build/layout/npn_array.gds spice/npn_array.spice faitrim/selft.py
	$(SIGNOFF) extract signoff/npn_array.toml npn_array
	python3 -m faitrim.selft build/extracted/npn_array.spice $@

# pictures of the drawn core in doc/
snapshots: layout venv
	$(PYTHON) layout/snapshot.py

trim: venv
	$(SIGNOFF) sim $(CONFIG) tc --corner tt

settle: rtl venv
	$(SIGNOFF) sim $(CONFIG) settle --corner tt

# the calibration logic through the stock OpenROAD flow to a routed layout in build/flow
flow:
	flow/run.sh

# 1,000 dice of the model, with the block parameters of the model bench and the sigmas that the
# transistor runs measured, from the last sign-off runs
MODEL_PARAMETERS ?= build/signoff/faitrim/spec/model/tt/model_parameters.json
FAITRIM_VALUES ?= build/signoff/faitrim/spec/values.csv
NPN_VALUES ?= build/signoff/npn_array/spec/values.csv
dice: venv
	$(PYTHON) -m faitrim.dice --parameters $(MODEL_PARAMETERS) --values $(FAITRIM_VALUES) \
	    --npn-values $(NPN_VALUES) --out build/dice

test: rtl venv
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# every configuration, whole; the verdict is the last line
signoff: rtl venv layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^\s*$$' signoff/pending; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES = bias pwl dac loop latch shifters startup
crossings: rtl venv layout
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner slow_cold --out build/crossings/slow_cold || status=1; \
	$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner fast_hot --at vdd=2.7 --out build/crossings/fast_hot_2v7 || status=1; \
	$(SIGNOFF) sim crossings/faitrim.toml $(CROSSING_BENCHES) --corner ss_fast_passives,ff_slow_passives --out build/crossings/passives || status=1; \
	exit $$status

# every review run at the typical corner, one after the other
review: rtl venv
	@status=0; for deck in $(wildcard benches/review/*.sp); do \
	    $(SIGNOFF) sim $(CONFIG) review_$$(basename $$deck .sp) --corner tt || status=1; \
	done; exit $$status

# datasheet plots from the last signoff run
plots: venv
	$(PYTHON) -m faitrim.plots

clean:
	rm -rf build/rtl build/signoff
