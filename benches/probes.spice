* Ring probes of the bench instance xb: supply, taps and the sixteen amplifier nodes
.save v(xb.vdd) v(xb.xtop.vddr) v(xb.tap0) v(xb.tap1) v(xb.tap2) v(xb.tap3) v(xb.tap4) v(xb.tap5) v(xb.tap6) v(xb.tap7)
.save v(xb.xtop.a0p) v(xb.xtop.xring.a1p) v(xb.xtop.xring.a2p) v(xb.xtop.xring.a3p)
.save v(xb.xtop.xring.a4p) v(xb.xtop.xring.a5p) v(xb.xtop.xring.a6p) v(xb.xtop.xring.a7p)
.save v(xb.xtop.a0n) v(xb.xtop.xring.a1n) v(xb.xtop.xring.a2n) v(xb.xtop.xring.a3n)
.save v(xb.xtop.xring.a4n) v(xb.xtop.xring.a5n) v(xb.xtop.xring.a6n) v(xb.xtop.xring.a7n)
