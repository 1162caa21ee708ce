# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout wide-space
layout: build/layout/rtwo_seg.gds build/extracted/rtwo_seg_merged.spice

# Magic draws the cell, then KLayout adds the resistor implant layers that Magic leaves out.
# A Tcl error leaves Magic waiting on stdin and writes no GDS, hence /dev/null and the test.
build/layout/rtwo_seg.gds: layout/rtwo_seg.tcl layout/rtwo_seg_fix.py
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/rtwo_seg.tcl \
		< /dev/null > build/layout/rtwo_seg.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/rtwo_seg.log"; exit 1; }
	GDS=$@ klayout -zz -r layout/rtwo_seg_fix.py

doc/rtwo_seg.png: build/layout/rtwo_seg.gds layout/rtwo_seg_png.py
	GDS=$< PNG=$@ PNG_WIDTH=1200 klayout -zz -r layout/rtwo_seg_png.py

# Magic's extraction gives one device a finger; merged, the ring simulates several times faster.
# signoff/segment.toml names the merged netlist as its own extraction and refuses to extract
# while that file is missing, so the extraction reads a configuration with the library alone.
build/layout/extract.toml: layout/layout.mk
	@mkdir -p build/layout
	printf 'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["rtwo_seg"]\nschematic = "build/cells/rtwo_seg.spice"\nlayout = "build/layout/rtwo_seg.gds"\n' > $@

build/extracted/rtwo_seg_merged.spice: build/layout/rtwo_seg.gds build/cells/rtwo_seg.spice layout/merge_fingers.py build/layout/extract.toml
	signoff extract build/layout/extract.toml rtwo_seg
	$(PYTHON) layout/merge_fingers.py build/extracted/rtwo_seg.spice $@

# The kit's deck does not report a space between two wide lines (M1.e, M1.f, Mn.e, Mn.f).
wide-space: build/layout/rtwo_seg.gds layout/wide_space.py
	$(PYTHON) layout/wide_space.py $< rtwo_seg
