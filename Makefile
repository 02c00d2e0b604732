# Build netlists from the xschem cells and run benches by name and corner.

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
GATES := inv_1 inv_2 inv_4 inv_8 inv_32 nand2_1 nand2_2 nand2_4 nand2_6 nand3_4 nor2_1 nor2_2 nor2_8 nor3_1 aoi21_2 aoi21_4 aoi22_2 aoi22_4 oai21_2 oai21_4 oai211_4 tinv_1 tiehi tg_1
CELLS := cmp railbuf delay tapsel5 trim_ladder tref_div fine_ladder bootsw foldsw dac_driver cdac $(GATES)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/adc.toml
CORNER ?= tt
# mismatch samples of a bench run, 0 for the corner alone
SAMPLES ?= 0

.PHONY: all netlists header bench test signoff clean check draw metastable budget linearity continuous crossings layout plot

all: netlists header

netlists: $(NETLISTS)

# DRAWN COMPARATOR ARRAY
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/cmp_array.mag build/lvs/cmp_array.spice

build/layout/cmp_array.mag: layout/cmp_array.tcl
	rm -rf $(dir $@)
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q '^cmp_array ' build/layout.log || { tail -20 build/layout.log; exit 1; }
	@test -s $@

# The schematic for LVS leaves out the estimated wire loads, which the extraction replaces
build/lvs/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o $(abspath $(dir $@)) $<
	@test -s $@
	@! grep -q cparasitic $@

build/lvs/cmp_array.spice: build/lvs/cmp.spice spice/cmp_array.spice
	cat $^ > $@

# Picture of the drawn array for the design document
PYTHON_EXE ?= python3
plot: build/layout/cmp_array.mag
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/cmp_array.gds doc/cmp_array.png --width 1000

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

# Model lines of one corner for decks run outside signoff
header: build/dev/header_$(CORNER).spice

build/dev/header_%.spice: scripts/header.py
	@mkdir -p $(dir $@)
	python3 scripts/header.py $* > $@
	{ cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit; echo 'set num_threads=1'; } > $(dir $@).spiceinit

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

test:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

# One file of every leaf cell, for decks run outside signoff
build/dev/cells.spice: $(NETLISTS)
	cat $^ > $@

# Block check decks (benches/frontend*.sp, cmp_decision.sp, seq_check.sp, enc_check.sp), run in build/check/CORNER
check: netlists header
	mkdir -p build/check/$(CORNER)
	cp build/dev/header_$(CORNER).spice build/check/$(CORNER)/header.spice
	cp build/dev/.spiceinit build/check/$(CORNER)/
	cd build/check/$(CORNER) && ngspice -b $(abspath benches/$(DECK).sp) > $(DECK).log 2>&1
	grep -E '^[a-z_0-9.]+ = ' build/check/$(CORNER)/$(DECK).log

# A converter script outside signoff in its own run folder, with the corner's header and every leaf cell.
# $(1) is the run folder and $(2) the script with its arguments.
define outside_signoff
	mkdir -p $(1)
	cp build/dev/.spiceinit $(1)/
	vdd=$$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' build/dev/header_$(CORNER).spice); \
	SIGNOFF_DIR=$(abspath $(1)) SIGNOFF_HEADER=$(abspath build/dev/header_$(CORNER).spice) \
	SIGNOFF_NETLIST=$(abspath build/dev/cells.spice) SIGNOFF_VDD=$$vdd SIGNOFF_CORNER=$(CORNER) \
	python3 $(2) > $(1)/run.log
	cat $(1)/run.log
endef

# Converter held at the trip point of one comparator (cs, c0 or fs), at mid trim codes, outside CI
COMPARATOR ?= c0
metastable: netlists header build/dev/cells.spice
	$(call outside_signoff,build/metastable/$(CORNER)_$(COMPARATOR),benches/metastable.py $(COMPARATOR))

# Timing budget of every strobe interval on the converter at one corner, after its own trim search, outside CI
budget: netlists header build/dev/cells.spice
	$(call outside_signoff,build/budget/$(CORNER),benches/budget.py)

# Slow ramp of 512 conversions after the converter's own trim search, with every code edge, DNL and INL, outside CI
linearity: netlists header build/dev/cells.spice
	$(call outside_signoff,build/linearity/$(CORNER),benches/converter.py linearity)

# The sndr bench's record in one continuous segment, to compare with the eight segments of CI
continuous: netlists header build/dev/cells.spice
	$(call outside_signoff,build/continuous/$(CORNER),benches/converter.py continuous)

# Shortest bench of every block at the crossings, outside CI, two ngspice processes at a time.
# The report writes doc/crossings.rst and build/crossings/summary.csv, and fails on any miss.
crossings: netlists header build/dev/cells.spice
	python3 scripts/crossings.py run
	python3 scripts/crossings.py report

# Schematics drawn from device tables
draw:
	cd scripts/draw && python3 frontend.py && python3 tapsel5.py && python3 trim_ladder.py
