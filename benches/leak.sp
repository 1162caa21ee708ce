RTWO power-down current
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice

* en held low from the start, code 15 so every bank driver input is high
xb rtwo_bench vsup={vdd} code=15 en0=0 ten=1 kick=0
.save v.xb.vsup#branch

.control
tran 10p 20n
meas tran i_pd avg v.xb.vsup#branch from=10n to=20n
let i_pd_ua = -i_pd * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
