RTWO tuning at code 15, the drawn segment's row
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice

xb rtwo_bench vsup={vdd} code=15

.include benches/probes.spice

.control
set wr_singlescale
set wr_vecnames
tran 1p 3n
wrdata tune_c15.txt all
.endc
.end
