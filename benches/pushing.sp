RTWO supply pushing at code 8, banks on their stubs and at the amplifiers
.include netlist/rtwo_tl.spice
.include netlist/rtwo_ring.spice
.include netlist/rtwo_top.spice
.include benches/fixture.spice
.include benches/probes.spice
.include benches/preset.spice

.param step=0.02 place=0
.csparam vdd_level={vdd}
xb rtwo_bench vsup={vdd+step} code=8 bank_at_amp={place}

* The slow corner settles about 3 ns later than typical and the fast corner 2 ns earlier, so run
* lengths follow the corner.
.csparam tstop={vdd < 1.17 ? 7.5e-9 : (vdd > 1.23 ? 3e-9 : 4.5e-9)}

* The comparison with amplifier-placed banks is a row at the typical corner only, so those two
* runs are made only there.

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
wrdata push_stub_hi.txt all
alterparam step=-0.02
reset
tran 1p $&tstop
wrdata push_stub_lo.txt all
if abs(vdd_level - 1.2) < 0.001
  alterparam place=1
  reset
  tran 1p $&tstop
  wrdata push_amp_lo.txt all
  alterparam step=0.02
  reset
  tran 1p $&tstop
  wrdata push_amp_hi.txt all
end
.endc
.end
