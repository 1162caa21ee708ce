RTWO frequency at one tuning code, for the 16-code sweep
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
wrdata sweep.txt all
.endc
.end
