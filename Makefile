PYTHON ?= python3
CONFIG := signoff/lowba.toml
CORNER ?= tt
VDD ?=
TEMP ?=

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: typ sweep test tails tails-check signoff review layout extract model thd datasheet

typ:
	signoff sim $(CONFIG) follower --corner tt
	signoff sim $(CONFIG) gm --corner tt
	$(PYTHON) benches/measure.py gm-table build/signoff/lowba.sim.gm/spec/gm/tt

sweep:
	@for bench in follower gm openloop ibias offset power startup; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(AT) || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

tails:
	$(PYTHON) tools/size_tails.py --write circuits/lowba_tails.inc

tails-check:
	$(PYTHON) tools/size_tails.py --check circuits/lowba_tails.inc

signoff:
	signoff run $(CONFIG)

# design-review runs, outside the sign-off
review:
	signoff sim $(CONFIG) branches --corner tt --schematic
	signoff sim $(CONFIG) offset --corner tt --samples 0
	@for corner in tt ss ff sf fs; do \
		signoff sim $(CONFIG) mirrors --corner $$corner || exit 1; \
		signoff sim $(CONFIG) bias_block --corner $$corner || exit 1; \
	done

layout extract model thd datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1
