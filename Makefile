export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON ?= python3
LEAVES := rtwo_amp rtwo_bank rtwo_buf rtwo_header rtwo_bias rtwo_detect
SEGMENT_LEAVES := rtwo_amp rtwo_bank rtwo_buf
CELLS := rtwo_seg rtwo_header rtwo_bias rtwo_detect
CONFIG := signoff/rtwo.toml

.PHONY: all cells netlists test demo plots clean
all: cells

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

# one start-up run at typical, figures printed
demo: cells
	signoff sim $(CONFIG) startup --corner tt

# document plots from the last sign-off run
plots:
	$(PYTHON) -m rtwo.plots startup build/signoff/rtwo/spec/startup/tt/startup.txt doc/startup_tt.png
