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

* The comparison with amplifier-placed banks is a row at the typical corner only, so those two
* runs are made only there. Both runs of a pair are read in one window once each has settled to
* 0.4 MHz per ns. At slow a run of 6 ns had not settled (0.54 MHz between its last two windows)
* once the bias current fell at cold, so the slow runs are 7.5 ns long.
.csparam tpush={vdd < 1.17 ? 7.5e-9 : (vdd > 1.23 ? 5.0e-9 : 6.5e-9)}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tpush
wrdata push_stub_hi.txt all
alterparam step=-0.02
reset
tran 1p $&tpush
wrdata push_stub_lo.txt all
if abs(vdd_level - 1.2) < 0.001
  alterparam place=1
  reset
  tran 1p $&tpush
  wrdata push_amp_lo.txt all
  alterparam step=0.02
  reset
  tran 1p $&tpush
  wrdata push_amp_hi.txt all
end
.endc
.end
