RTWO tap phase spacing at code 15
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice
.include benches/preset.spice

xb rtwo_bench vsup={vdd} code=15

.control
set wr_singlescale
set wr_vecnames
tran 1p 7n
wrdata phase.txt all
.endc
.end
