RTWO tuning code changed while running, at one corner
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice

* Code 15 from the preset, then 0 at 4 ns, 15 at 12 ns, 7 at 20 ns and 8 at 28 ns, each step
* with 50 ps edges through the fixture's 50 ohm. The times are CODE_STEPS of rtwo/post.py.
* A step that moves the larger bits takes up to 6 ns to settle at typical, so each code is held 8 ns.
xb rtwo_bench vsup={vdd} code=15 driven=1
vsup xb.nsup 0 {vdd}
vb0 xb.nb0 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 28n {vdd} 28.05n 0)
vb1 xb.nb1 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 28n {vdd} 28.05n 0)
vb2 xb.nb2 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 28n {vdd} 28.05n 0)
vb3 xb.nb3 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 20n {vdd} 20.05n 0 28n 0 28.05n {vdd})

.include benches/probes.spice
.include benches/preset.spice
.save v(xb.ready)

.control
set wr_singlescale
set wr_vecnames
tran 1p 36n
wrdata codechange.txt all
.endc
.end
