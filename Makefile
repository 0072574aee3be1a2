XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_1v20_27c
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(filter-out paint,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: all netlist layout layout-plots sequencer check unit seqbench signoff trim loop estimate clean

all: netlist layout sequencer

# the committed layout plots (make layout-plots after a change of a cell), each under 300 kB
layout-plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 1200

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# drawn cells: one Magic Tcl script each, GDS under build/layout; Magic leaves pSD and
# EXTBlock off its rppd, added after
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl scripts/gds_rppd.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@
	@grep "DRC magic" build/layout/$*.log || true
	$(PYTHON_EXE) scripts/gds_rppd.py $@

# the core places the drawn cells' GDS
build/layout/core.gds: build/layout/preamp.gds build/layout/cml_latch.gds build/layout/dac_switch.gds

sequencer: build/sequencer/sequencer.vvp

build/sequencer/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/sequencer
	iverilog -g2012 -o $@ -s sequencer_cosim $^

seqbench: build/sequencer/sequencer_tb.vvp
	vvp -n $<

build/sequencer/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	@mkdir -p build/sequencer
	iverilog -g2012 -o $@ -s sequencer_tb $^

unit:
	python3 tests/run.py
	tclsh tests/all.tcl

check: all unit seqbench signoff

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

CORNERS := tt_1v20_27c ss_1v08_m20c ss_1v08_85c ff_1v32_m20c ff_1v32_85c

# TRIM_VIEW, TRIM_DIR and TRIM_FILE let loop-extracted trim the extracted core with the same recipe
TRIM_VIEW ?=
TRIM_DIR ?= build/trim
TRIM_FILE ?= trim/trim.spice

trim: all
	@mkdir -p $(dir $(TRIM_DIR))
	@for corner in $(CORNERS); do \
	  signoff sim signoff/kresa.toml trim $(TRIM_VIEW) --corner $$corner --out $(TRIM_DIR)/$$corner -j 1 > $(TRIM_DIR)_$$corner.log 2>&1 & \
	done; wait
	python3 scripts/trim.py --write $(TRIM_DIR) --to $(TRIM_FILE)

loop: all
	signoff sim signoff/kresa.toml loop --corner $(CORNER) --out build/loop/$(CORNER)
	python3 scripts/plot_spectrum.py $$(ls -d build/loop/$(CORNER)/spec/loop/*/ | head -1) build/loop/spectrum_$(CORNER).png

estimate:
	tclsh scripts/estimate.tcl build/signoff/kresa build/signoff/core | tee build/estimate.txt

clean:
	rm -rf build

# The loop on the drawn core's extraction, outside CI (each finger is a device there: a loop run took 23 to 38
# CPU-minutes in sweeps/loop-extracted.md): the trim at every corner on the extraction, then the loop with that
# trim, both input levels at each corner. Results in build/extracted, recorded in sweeps/loop-extracted.md.
.PHONY: loop-extracted
EXTRACTED := -D core_layout=build/layout/core.gds

loop-extracted: all
	$(MAKE) trim TRIM_VIEW="$(EXTRACTED)" TRIM_DIR=build/extracted/trim TRIM_FILE=build/extracted/trim.spice
	@for corner in $(CORNERS); do \
	  KRESA_TRIM=$(CURDIR)/build/extracted/trim.spice signoff sim signoff/kresa.toml loop $(EXTRACTED) --corner $$corner \
	    --out build/extracted/loop/$$corner -j 1 > build/extracted/loop_$$corner.log 2>&1 & \
	done; wait; grep -h "replica\|error" build/extracted/loop_*.log || true

.PHONY: crossed
CROSSED_JOBS ?= 2

crossed: all
	@mkdir -p build; status=0; \
	signoff sim sweeps/crossed.toml tank tank_trim startup clock_shaper dac_source powerdown \
	  --out build/crossed -j $(CROSSED_JOBS) > build/crossed.log 2>&1 || status=1; cat build/crossed.log; \
	signoff sim sweeps/crossed-core.toml comparator --out build/crossed-core -j 1 > build/crossed-core.log 2>&1 || status=1; \
	cat build/crossed-core.log; exit $$status
