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

* The slow corner settles about 3 ns later than typical and the fast corner 2 ns earlier, so run
* lengths follow the corner.
.csparam tstop={vdd < 1.17 ? 7.5e-9 : (vdd > 1.23 ? 3e-9 : 4.5e-9)}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
wrdata tune_c15.txt all
.endc
.end
