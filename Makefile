KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
PYTHON ?= python3

.PHONY: all ctrl check test clean sim-%

all: ctrl

ctrl: build/ctrl/bagel_ctrl.spice

build/ctrl/typ.lib: $(LIBERTY)
	mkdir -p $(@D)
	cp $< $@

build/ctrl/bagel_ctrl.json: rtl/bagel_ctrl.sv rtl/synth.ys build/ctrl/typ.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log rtl/synth.ys

build/ctrl/bagel_ctrl.spice: build/ctrl/bagel_ctrl.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice bagel_ctrl -o $@

# one bench at one corner, e.g. make sim-pattern CORNER=ss
sim-%: ctrl
	signoff sim signoff/bagel_store.toml $* --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: ctrl test
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
