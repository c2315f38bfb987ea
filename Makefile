BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
VARIANT ?=
ifneq ($(filter-out ab,$(VARIANT)),)
$(error VARIANT=$(VARIANT): the variants are ab, or none for lowba)
endif
CONFIG := signoff/lowba$(if $(VARIANT),_$(VARIANT)).toml
SIM := build/signoff/$(basename $(notdir $(CONFIG))).sim
CORE_CONFIG := signoff/lowba_core.toml
GDS := build/layout/lowba_core.gds
CORNER ?= tt
VDD ?=
TEMP ?=

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
CORNERS := tt ss ff sf fs
MODEL_RUNS := build/model
DATASHEET_RUNS := build/datasheet
CHARACTERISATION := cin noise psrr cmrr slew gain2 cload
SWEEP := follower gm openloop peaking ring ibias offset power startup$(if $(VARIANT), quiescent saturation ab_window)
CROSSINGS := $(if $(VARIANT),_$(VARIANT))
MISMATCH_RUNS := build/mismatch

# the macromodel is lowba's alone
MODEL_NEEDS := $(if $(VARIANT),no-model,$(GDS) $(VENV)/ready)

# the supply over mismatch is lowba_ab's alone
MISMATCH_NEEDS := $(if $(VARIANT),$(GDS) $(VENV)/ready,no-mismatch)

# the model bench and the plots run the project's python by name
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv typ sweep test tails tails-check signoff review layout extract wells picture crossings \
	mismatch model model-agreement thd datasheet no-model no-mismatch

# python environment, built once
venv: $(VENV)/ready

$(VENV)/ready:
	@$(BASE_PYTHON) -m venv $(VENV) 2>/dev/null || { \
		command -v apt-get >/dev/null && apt-get update -qq && apt-get install -y -qq python3-venv && \
		rm -rf $(VENV) && $(BASE_PYTHON) -m venv $(VENV); }
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q numpy scipy pytest klayout matplotlib
	touch $@

# drawn core
$(GDS): layout/lowba_core.py layout/draw.py circuits/lowba_tails.inc $(VENV)/ready
	$(PYTHON) layout/lowba_core.py --out $@

layout: $(GDS)
	signoff run $(CORE_CONFIG) --only drc,lvs

extract: $(GDS)
	signoff extract $(CORE_CONFIG)
	signoff sim $(CONFIG) follower gm openloop --corner tt

# well capacitors of lowba_wells against the drawn core, its extraction and the bipolars' own
wells: $(GDS) $(VENV)/ready
	$(PYTHON) layout/lowba_core.py --out $(GDS) --wells
	signoff extract $(CORE_CONFIG)
	signoff sim $(CONFIG) bipolars --corner tt --out build/wells
	$(PYTHON) tools/wells.py --bipolars build/wells/spec/bipolars/tt/bipolars.txt

picture: $(GDS)
	$(PYTHON) layout/picture.py $(GDS) --out doc/lowba_core_layout.png

# simulation
typ: $(GDS) $(VENV)/ready
	signoff sim $(CONFIG) follower --corner tt
	signoff sim $(CONFIG) gm --corner tt
	$(PYTHON) benches/measure.py gm-table $(SIM).gm/spec/gm/tt

# every bench runs; a missed row or a failed run makes the target fail at the end
sweep: $(GDS)
	@status=0; for bench in $(SWEEP); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(AT) || status=1; \
	done; exit $$status

signoff: $(GDS)
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# design-review runs, outside the sign-off
review: $(GDS)
	signoff sim $(CONFIG) branches --corner tt --schematic
	signoff sim $(CONFIG) offset --corner tt --samples 0
	signoff sim $(CONFIG) overdrive --corner tt --at temp=27,70
	@for corner in tt ss ff sf fs; do \
		signoff sim $(CONFIG) mirrors --corner $$corner || exit 1; \
		signoff sim $(CONFIG) bias_block --corner $$corner || exit 1; \
		signoff sim $(CONFIG) step --corner $$corner || exit 1; \
		signoff sim $(CONFIG) peaking --corner $$corner || exit 1; \
		signoff sim $(CONFIG) ring --corner $$corner || exit 1; \
	done

# crossings of the ranges, outside CI
crossings: $(GDS) $(VENV)/ready
	$(PYTHON) tools/crossings.py tools/crossings$(CROSSINGS).toml --record runs/crossings$(CROSSINGS).md

# supply over the offset bench's 50 seeds at tt; the statistics print even when a row misses
mismatch: $(MISMATCH_NEEDS)
	@status=0; signoff sim $(CONFIG) quiescent --corner tt --samples 50 --out $(MISMATCH_RUNS) || status=1; \
	$(PYTHON) tools/mismatch.py $(MISMATCH_RUNS) quiescent isup_ua p_uw --corner tt --samples 50 || exit 1; \
	exit $$status

no-mismatch:
	$(error VARIANT=$(VARIANT): lowba has no quiescent bench, so the supply over mismatch is run on VARIANT=ab)

# tests and generated files
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

tails: $(VENV)/ready
	$(PYTHON) tools/size_tails.py --write circuits/lowba_tails.inc

tails-check: $(VENV)/ready
	$(PYTHON) tools/size_tails.py --check circuits/lowba_tails.inc

# macromodel, fitted to this run's block simulations at one corner
model: $(MODEL_NEEDS)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUNS)/run-$(CORNER)
	mkdir -p $(MODEL_RUNS)/$(CORNER)
	cp $(MODEL_RUNS)/run-$(CORNER)/spec/model/$(CORNER)/lowba_params.spice \
		$(MODEL_RUNS)/run-$(CORNER)/spec/model/$(CORNER)/lowba.osdi $(MODEL_RUNS)/$(CORNER)/
	@echo "model at $(CORNER): $(MODEL_RUNS)/$(CORNER)/lowba_params.spice with $(MODEL_RUNS)/$(CORNER)/lowba.osdi"

no-model:
	$(error VARIANT=$(VARIANT) has no macromodel yet: the class-AB model is not built)

# the model bench at every corner, and its agreement with the transistors
model-agreement: $(MODEL_NEEDS)
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/run-$$corner || exit 1; \
	done
	$(PYTHON) tools/model_agreement.py $(MODEL_RUNS) --record runs/model_agreement.md

# distortion against common mode on the model, every corner
thd: $(MODEL_NEEDS)
	$(PYTHON) model/thd.py --out build/thd --record runs/thd.csv --check runs/thd.md

# datasheet curves; signoff sim empties its --out, so each call has its own folder
datasheet: $(GDS) $(VENV)/ready thd
	@for bench in gm openloop follower $(CHARACTERISATION); do \
		for corner in $(CORNERS); do \
			signoff sim $(CONFIG) $$bench --corner $$corner --out $(DATASHEET_RUNS)/$$bench-$$corner || exit 1; \
		done; \
	done
	signoff sim $(CONFIG) offset --corner tt --samples 50 --out $(DATASHEET_RUNS)/offset-tt
	signoff sim $(CONFIG) overdrive --corner tt --at temp=27,70 --out $(DATASHEET_RUNS)/overdrive-tt
	$(PYTHON) tools/characterise.py $(DATASHEET_RUNS) --record runs/characterisation.md
	$(PYTHON) doc/plots.py $(DATASHEET_RUNS) doc --thd runs/thd.csv
	$(PYTHON) layout/picture.py $(GDS) --out doc/lowba_core_layout.png
