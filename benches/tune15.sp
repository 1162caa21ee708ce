RTWO tuning at code 15, the drawn segment's row

* The segment's configuration lists rtwo_seg alone, so the other leaves come in here.
.include build/cells/rtwo_header.spice
.include build/cells/rtwo_bias.spice
.include build/cells/rtwo_detect.spice
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice

xb rtwo_bench vsup={vdd} code=15

.include benches/probes.spice
.include benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
wrdata tune_c15.txt all
.endc
.end
