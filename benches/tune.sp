RTWO tuning at codes 0, 7, 8 and 15
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice

.param code=0
xb rtwo_bench vsup={vdd} code={code}

.include benches/probes.spice
.include benches/preset.spice

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
wrdata tune_c0.txt all
alterparam code=7
reset
tran 1p $&tstop
wrdata tune_c7.txt all
alterparam code=8
reset
tran 1p $&tstop
wrdata tune_c8.txt all
alterparam code=15
reset
tran 1p $&tstop
wrdata tune_c15.txt all
.endc
.end
