KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
PYTHON ?= python3

.PHONY: all ctrl layout check test clean crossings flow plots plot-error sim-%

all: ctrl

ctrl: build/ctrl/bagel_ctrl.spice

build/ctrl/typ.lib: $(LIBERTY)
	mkdir -p $(@D)
	cp $< $@

build/ctrl/bagel_ctrl.json: rtl/bagel_ctrl.sv rtl/synth.ys build/ctrl/typ.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log rtl/synth.ys

build/ctrl/bagel_ctrl.spice: build/ctrl/bagel_ctrl.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice bagel_ctrl -o $@

layout: build/layout/bagel_array.gds build/layout/bagel_precharge.gds build/layout/bagel_sa.gds

# magic exits 0 after a failed script, so the log must reach its end
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(CURDIR)/$< </dev/null >$*.log 2>&1
	grep -q "^layout written$$" $(@D)/$*.log
	test -s $@

doc/array_layout.png: build/layout/bagel_array.gds scripts/plot_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py \
		-rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

doc/sa_layout.png: build/layout/bagel_sa.gds scripts/plot_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py \
		-rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd size=280x1000

# datasheet curves, each from a run of the bench it names
plots: ctrl layout
	$(PYTHON) scripts/plot_datasheet.py

# block benches at the crossings of the supply, rail and temperature ranges, outside CI
crossings: ctrl layout
	bash crossings/run.sh

# the controller through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# bit-error plot from a run of the model bench at tt and 85 c, outside CI
plot-error: ctrl layout
	$(PYTHON) scripts/plot_error.py --run build/model_plot --png doc/bit_error.png

# one bench at one corner, e.g. make sim-pattern CORNER=ss
sim-%: ctrl
	signoff sim signoff/bagel_store.toml $* --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: ctrl layout test
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
