RTWO supply pushing at code 8, banks on their stubs and at the amplifiers
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice

.param step=0.02 place=0
xb rtwo_bench vsup={vdd+step} code=8 bank_at_amp={place}

.control
set wr_singlescale
set wr_vecnames
tran 1p 3n
wrdata push_stub_hi.txt all
alterparam step=-0.02
reset
tran 1p 3n
wrdata push_stub_lo.txt all
alterparam place=1
reset
tran 1p 3n
wrdata push_amp_lo.txt all
alterparam step=0.02
reset
tran 1p 3n
wrdata push_amp_hi.txt all
.endc
.end
