export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON ?= python3
LEAVES := rtwo_amp rtwo_bank rtwo_buf rtwo_header rtwo_bias rtwo_detect
SEGMENT_LEAVES := rtwo_amp rtwo_bank rtwo_buf
CELLS := rtwo_seg rtwo_header rtwo_bias rtwo_detect
CONFIG := signoff/rtwo.toml

.PHONY: all cells netlists test demo startup plots clean split crossings tune-crossings code-change power-split
all: cells layout

include layout/layout.mk

# LEAF NETLISTS
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# SIGNOFF CELLS
cells: $(CELLS:%=build/cells/%.spice)

build/cells/rtwo_seg.spice: netlist/rtwo_seg.spice $(SEGMENT_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/cells
	cat $^ > $@

build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	cp $< $@

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -q tests

# the tune bench at typical: frequency of codes 0, 7, 8 and 15, the taps' rails and lags at code 8
demo: cells layout
	signoff sim $(CONFIG) tune --corner tt --out build/demo

# start-up from power-down at typical: ready time, swing after ready, good taps
startup: cells layout
	signoff sim $(CONFIG) startup --corner tt --out build/startup

# DATASHEET PLOTS
# Needs matplotlib (python3 -m pip install matplotlib), which .ci/run installs for the tests. RUN is the
# sign-off run and SWEEP the record sweep that the plots read. The sweep's segment is read from
# the cells.spice of its runs, or given as SWEEP_SEGMENT=extracted or schematic.
RUN ?= build/signoff/rtwo
SWEEP ?= build/records/sweep
SWEEP_SEGMENT ?=

plots: doc/rtwo_seg.png
	$(PYTHON) -m rtwo.plots startup $(RUN)/spec/startup/slow/startup.txt doc/startup_slow.png
	$(PYTHON) -m rtwo.plots taps $(RUN)/spec/tune/tt/tune_c8.txt doc/taps.png
	$(PYTHON) -m rtwo.plots pushing $(RUN)/spec/pushing/tt doc/pushing.png
	$(PYTHON) -m rtwo.plots tuning $(SWEEP) doc/tuning.png $(if $(SWEEP_SEGMENT),--segment $(SWEEP_SEGMENT))

# DESIGN RUNS
# Longer than CI allows. Each writes its table into doc/ with the command that made it.
JOBS ?= 4

split: cells
	$(PYTHON) -m rtwo.split netlists build/split
	for corner in tt slow fast; do for variant in none bias buffers both; do \
		echo "$$corner $$variant"; done; done | xargs -P $(JOBS) -n 2 sh -c \
		'signoff sim records/split.toml $$1 --corner $$0 --schematic --out build/split/$$0/$$1 > build/split/$$0_$$1.log 2>&1'
	$(PYTHON) -m rtwo.split report build/split > build/split/table.md
	cat build/split/table.md

# supply power of each part on the extracted segment at typical
power-split: cells layout
	$(PYTHON) -m rtwo.powersplit netlist build/extracted/rtwo_seg_merged.spice build/powersplit
	$(PYTHON) -m rtwo.powersplit deck build/powersplit
	signoff sim records/powersplit.toml powersplit --corner tt --out build/powersplit/run

include records/records.mk

crossings: cells layout
	@mkdir -p build/crossings
	for corner in ss_cold ss_hot ff_hot_low ff_cold_high ff_passives_wcs ss_passives_bcs; do \
		for bench in amp bias buf detect leak tune; do echo "$$corner $$bench"; done; done | \
		xargs -P $(JOBS) -n 2 sh -c \
		'signoff sim records/crossings.toml $$1 --corner $$0 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1'
	$(PYTHON) -m rtwo.crossings build/crossings > build/crossings/table.md
	cat build/crossings/table.md

# the tune bench at each sign-off corner's process and passives, at 1.14 and 1.26 V and at -20
# and 85 C: codes 0 and 15 at every crossing of the supply and temperature ranges
tune-crossings: cells layout
	@mkdir -p build/tunecross
	for corner in tt slow fast; do echo $$corner; done | xargs -P $(JOBS) -n 1 sh -c \
		'signoff sim $(CONFIG) tune --corner $$0 --at vdd=1.14,1.26 --at temp=-20,85 --out build/tunecross/$$0 > build/tunecross/$$0.log 2>&1'; \
		status=$$?; grep -h "^tune" build/tunecross/tt.log build/tunecross/slow.log build/tunecross/fast.log | cut -d, -f1-5; \
		exit $$status

code-change: cells layout
	@mkdir -p build/codechange
	for corner in tt slow fast; do echo $$corner; done | xargs -P $(JOBS) -n 1 sh -c \
		'signoff sim records/codechange.toml codechange --corner $$0 --out build/codechange/$$0 > build/codechange/$$0.log 2>&1'
	grep -h "^codechange" build/codechange/*.log
