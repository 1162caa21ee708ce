RTWO start-up from power-down, with seeded noise
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice

* Released at 0.2 ns with no preset. Each run covers the corner's ready time, about 17.9, 12.5
* and 9.4 ns at slow, typical and fast in a run of this revision, the nanosecond after it in
* which the swing is read, and a nanosecond or more. At slow the run reaches 21 ns, so a ready
* time up to the 20 ns limit is still read. The noise current, 1.3 uA rms in 5 ps steps at
* each amplifier node, is the thermal noise of the 1.1 mS tank loss over that bandwidth.
xb rtwo_bench vsup={vdd} code=0 en0=0 ten=0.2n kick=0 noise=1.3u
.csparam tstart={vdd < 1.17 ? 21e-9 : (vdd > 1.23 ? 12e-9 : 14e-9)}

* every ring node
.save v(xb.xtop.xring.l0p) v(xb.xtop.xring.l0n) v(xb.xtop.xring.k0p) v(xb.xtop.xring.k0n) v(xb.xtop.xring.x0.m1p) v(xb.xtop.xring.x0.m1n) v(xb.xtop.xring.x0.m2p) v(xb.xtop.xring.x0.m2n) v(xb.xtop.xring.x0.m3p) v(xb.xtop.xring.x0.m3n) v(xb.xtop.xring.x0.bp) v(xb.xtop.xring.x0.bn)
.save v(xb.xtop.xring.l1p) v(xb.xtop.xring.l1n) v(xb.xtop.xring.k1p) v(xb.xtop.xring.k1n) v(xb.xtop.xring.x1.m1p) v(xb.xtop.xring.x1.m1n) v(xb.xtop.xring.x1.m2p) v(xb.xtop.xring.x1.m2n) v(xb.xtop.xring.x1.m3p) v(xb.xtop.xring.x1.m3n) v(xb.xtop.xring.x1.bp) v(xb.xtop.xring.x1.bn)
.save v(xb.xtop.xring.l2p) v(xb.xtop.xring.l2n) v(xb.xtop.xring.k2p) v(xb.xtop.xring.k2n) v(xb.xtop.xring.x2.m1p) v(xb.xtop.xring.x2.m1n) v(xb.xtop.xring.x2.m2p) v(xb.xtop.xring.x2.m2n) v(xb.xtop.xring.x2.m3p) v(xb.xtop.xring.x2.m3n) v(xb.xtop.xring.x2.bp) v(xb.xtop.xring.x2.bn)
.save v(xb.xtop.xring.l3p) v(xb.xtop.xring.l3n) v(xb.xtop.xring.k3p) v(xb.xtop.xring.k3n) v(xb.xtop.xring.x3.m1p) v(xb.xtop.xring.x3.m1n) v(xb.xtop.xring.x3.m2p) v(xb.xtop.xring.x3.m2n) v(xb.xtop.xring.x3.m3p) v(xb.xtop.xring.x3.m3n) v(xb.xtop.xring.x3.bp) v(xb.xtop.xring.x3.bn)
.save v(xb.xtop.xring.l4p) v(xb.xtop.xring.l4n) v(xb.xtop.xring.k4p) v(xb.xtop.xring.k4n) v(xb.xtop.xring.x4.m1p) v(xb.xtop.xring.x4.m1n) v(xb.xtop.xring.x4.m2p) v(xb.xtop.xring.x4.m2n) v(xb.xtop.xring.x4.m3p) v(xb.xtop.xring.x4.m3n) v(xb.xtop.xring.x4.bp) v(xb.xtop.xring.x4.bn)
.save v(xb.xtop.xring.l5p) v(xb.xtop.xring.l5n) v(xb.xtop.xring.k5p) v(xb.xtop.xring.k5n) v(xb.xtop.xring.x5.m1p) v(xb.xtop.xring.x5.m1n) v(xb.xtop.xring.x5.m2p) v(xb.xtop.xring.x5.m2n) v(xb.xtop.xring.x5.m3p) v(xb.xtop.xring.x5.m3n) v(xb.xtop.xring.x5.bp) v(xb.xtop.xring.x5.bn)
.save v(xb.xtop.xring.l6p) v(xb.xtop.xring.l6n) v(xb.xtop.xring.k6p) v(xb.xtop.xring.k6n) v(xb.xtop.xring.x6.m1p) v(xb.xtop.xring.x6.m1n) v(xb.xtop.xring.x6.m2p) v(xb.xtop.xring.x6.m2n) v(xb.xtop.xring.x6.m3p) v(xb.xtop.xring.x6.m3n) v(xb.xtop.xring.x6.bp) v(xb.xtop.xring.x6.bn)
.save v(xb.xtop.xring.l7p) v(xb.xtop.xring.l7n) v(xb.xtop.xring.k7p) v(xb.xtop.xring.k7n) v(xb.xtop.xring.x7.m1p) v(xb.xtop.xring.x7.m1n) v(xb.xtop.xring.x7.m2p) v(xb.xtop.xring.x7.m2n) v(xb.xtop.xring.x7.m3p) v(xb.xtop.xring.x7.m3n) v(xb.xtop.xring.x7.bp) v(xb.xtop.xring.x7.bn)
.save v(xb.en) v(xb.ready)

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstart
wrdata startup.txt all
.endc
.end
