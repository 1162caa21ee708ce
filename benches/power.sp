RTWO supply power at code 8
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice
.include benches/preset.spice

xb rtwo_bench vsup={vdd} code=8
.save v(xb.nsup) v.xb.vsup#branch

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
let psup = -v(xb.nsup) * v.xb.vsup#branch
wrdata power.txt all
.endc
.end
