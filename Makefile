# Madtrim
PYTHON ?= python3
CONFIG := signoff/madtrim.toml
# The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder
# and deletes it after loading, so two copies of the project building at once (the planted faults)
# race on it: each copy gets a temporary folder of its own
TMP := $(CURDIR)/build/tmp
KLAYOUT := TMPDIR=$(TMP) KLAYOUT_PYTHONPATH=$(CURDIR) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: run test signoff layout extracted pictures plots load deps trim-range crossings pd-vref model-records \
	curvature-knob settling-seeds gate-current clean

# Whole circuit at tt from a supply ramp, printing VREF
run: deps extracted
	signoff sim $(CONFIG) func --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# Every configuration: the whole circuit, each drawn block alone and the drawn macro
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: deps extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

deps:
	@$(PYTHON) -c "import pytest, klayout.db, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

DRAWN := madtrim_pair madtrim_load madtrim_shift madtrim_mirror madtrim_startup madtrim_pd

# Every drawn block and the macro that places them in build/gds, then LU.b and the wide-metal
# spacing rules on each
layout: deps
	mkdir -p $(TMP)
	$(KLAYOUT) -r layout/madtrim_core.py
	$(KLAYOUT) -r layout/madtrim_shift.py
	$(KLAYOUT) -r layout/madtrim_mirror.py
	$(KLAYOUT) -r layout/madtrim_startup.py
	$(KLAYOUT) -r layout/madtrim_pd.py
	$(KLAYOUT) -r layout/madtrim.py
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds) build/gds/madtrim.gds

# Magic's extraction of each drawn cell in build/extracted, and a copy with the schematic's instance
# names in build/extracted/named for benches that probe devices
NAMED := madtrim_shift madtrim_mirror madtrim_startup madtrim_pd
extracted: layout
	for cell in $(NAMED); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) -m layout.names spice/$$cell.spice build/extracted/$$cell.spice \
	    build/extracted/named/$$cell.spice || exit 1; done

# The layout pictures in doc/
pictures: layout
	mkdir -p $(TMP)
	$(KLAYOUT) -r layout/picture.py

# The datasheet's plots in doc/plots/, from the run folders of the last sign-off run
plots: deps
	$(PYTHON) -m doc.plots build/signoff/madtrim

# Regenerates the load netlist and the switches bench's reference copies
load:
	$(PYTHON) spice/madtrim_load.py
	$(PYTHON) -m benches.switches_ref

# Zero-slope codes at the three corners over 20 mismatch seeds each (record in runs/trim-range.md)
trim-range: deps layout
	signoff sim $(CONFIG) trim --corner tt --samples 20
	signoff sim $(CONFIG) trim --corner slow_cold --samples 20
	signoff sim $(CONFIG) trim --corner fast_hot --samples 20

# Each block's shortest bench at the crossings, outside CI (record in runs/crossings.md)
CROSSINGS := ff_hot_low sf fs ff_cap_wcs ss_cap_bcs
CROSSING_BENCHES := func margin loop leak switches power startup line
crossings: deps layout
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim runs/crossings.toml $$bench --corner $$corner || exit 1; done; done

# VREF into 300 ms of power-down at code 63, slow_cold, outside CI (record in runs/pd-vref.md)
pd-vref: deps layout
	signoff sim runs/pd_vref.toml pd_vref_transient --corner slow_cold

# Long records on the model at the three corners (record in runs/model-records.md)
MODEL_CORNERS := tt slow_cold fast_hot
RECORDS := build/signoff/model_records.sim.records/spec/records
model-records: deps extracted
	for corner in $(MODEL_CORNERS); do \
	  signoff sim runs/model_records.toml records --corner $$corner || exit 1; \
	  mkdir -p runs/model/$$corner; \
	  for file in command.log table.csv draws.csv madtrim.model; do \
	    cp $(RECORDS)/$$corner/$$file runs/model/$$corner/ || exit 1; done; done
	$(PYTHON) runs/model_records.py runs/model "\`make model-records\` ($$(date +%F))" > runs/model-records.md

# VREF's bow against the self-cascode ratio at the three corners, on the schematic, outside CI
# (record in runs/curvature-knob.md)
KNOB := build/signoff/curvature_knob
curvature-knob: deps
	for corner in $(MODEL_CORNERS); do \
	  signoff sim runs/curvature_knob.toml curvature_knob --corner $$corner --samples 0 --out $(KNOB) || exit 1; \
	  mkdir -p $(KNOB)_all && rm -rf $(KNOB)_all/$$corner && \
	  cp -r $(KNOB)/spec/curvature_knob/$$corner $(KNOB)_all/ || exit 1; done
	$(PYTHON) runs/curvature_knob.py report $(KNOB)_all "\`make curvature-knob\` ($$(date +%F))" > runs/curvature-knob.md

# Start-up and wake over 10 mismatch seeds at slow_cold, outside CI (record in runs/settling-seeds.md)
SETTLING := build/signoff/settling_seeds
settling-seeds: deps layout
	signoff sim $(CONFIG) startup --corner slow_cold --samples 10 --out $(SETTLING)_startup
	signoff sim $(CONFIG) wake --corner slow_cold --samples 10 --out $(SETTLING)_wake
	$(PYTHON) runs/settling_seeds.py $(SETTLING)_startup/spec/startup $(SETTLING)_wake/spec/wake \
	  "\`make settling-seeds\` ($$(date +%F))" > runs/settling-seeds.md

# Gate current of each core branch against its current at fast_hot, on the schematic, outside CI
# (figures in the README's budget)
gate-current: deps
	signoff sim runs/gate_current.toml gates --corner fast_hot --samples 0

clean:
	rm -rf build
