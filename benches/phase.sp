RTWO tap phase spacing at code 15
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice

* Common-mode preset as in benches/preset.spice, at 0.56 V for typical. Mismatch moves the common
* mode by tens of mV, so a first short run reads it and the preset takes that value before the
* measured run. Read this way, the 30 samples settle within 1.4 to 1.6 ns of the measured run.
.param cm_first=0.56
.ic v(xb.xtop.a0p)={cm_first}

xb rtwo_bench vsup={vdd} code=15

.control
set wr_singlescale
set wr_vecnames
tran 1p 0.8n
let line_cm = 0.5 * (v(xb.xtop.a0p) + v(xb.xtop.a0n))
meas tran cm_found avg line_cm from=0.5n to=0.8n
alterparam cm_first = $&cm_found
reset
tran 1p 3.7n
wrdata phase.txt all
.endc
.end
