RTWO tap phase spacing
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice

* Common-mode preset as in benches/preset.spice, at typical. Mismatch moves the common mode by
* tens of mV, and the phase post reads two half-nanosecond windows once they agree.
.include benches/preset.spice

* code 15 unless a row sets it with at
.param code=15
xb rtwo_bench vsup={vdd} code={code}

.control
set wr_singlescale
set wr_vecnames
tran 1p 2.8n
wrdata phase.txt all
.endc
.end
