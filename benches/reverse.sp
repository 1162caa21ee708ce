RTWO recovery from a backward wave at code 0
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice
.include benches/preset.spice

* A backward preset of twice the usual kick saturates the ring the wrong way round. The
* steering must turn it forward within the run.
xb rtwo_bench vsup={vdd} code=0 kick=2m sense=-1

.control
set wr_singlescale
set wr_vecnames
tran 1p 2.5n
wrdata reverse.txt all
.endc
.end
