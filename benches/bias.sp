rtwo_bias supply rejection, start-up and power

.param vlo={vdd-0.02} vhi={vdd+0.02}
.csparam vdd_level={vdd}

* CURRENT MONITOR
* A copy of the replica finger with gate and drain at vbn, the drain driven by a bench VCVS, so
* its current is the replica current that vbn stands for and vbn carries no extra load.
.subckt monitor vbn vss
emon drive vss vbn vss 1
vmon drive drain 0
xm drain vbn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* STEADY-STATE POINT
* Supply ramped over 1 us with en tied high, read at the end of the slow run.
.subckt point vsup=1.2
vsup src 0 pwl(0 0 1u {vsup})
rsup src sl 0.2
lsup sl vdd 0.5n
ren src en 50
xhead vdd en vddr 0 rtwo_header
xbias vddr vbn vplate 0 rtwo_bias
xmon vbn 0 monitor
.ends

xnom point vsup={vdd}
xlo point vsup={vlo}
xhi point vsup={vhi}
x114 point vsup=1.14
x120 point vsup=1.2
x126 point vsup=1.26

* SLOW RAMP
* vdd from 0 V to its value over 10 us, en high throughout.
vramp ramp_src 0 pwl(0 0 10u {vdd})
rramp ramp_src ramp_sl 0.2
lramp ramp_sl ramp_vdd 0.5n
renr ramp_src ramp_en 50
xhead_r ramp_vdd ramp_en ramp_vddr 0 rtwo_header
xbias_r ramp_vddr ramp_vbn ramp_vplate 0 rtwo_bias
xmon_r ramp_vbn 0 monitor

* VBN LOADS
* Each segment hangs on vbn the gate of its amplifier's PMOS-bias mirror and the NMOS gate
* networks of its two tap buffers, 6.5 kOhm into 150 fF from the line.
.subckt buffer_gate vbn line vss
xr vbn gate vss rhigh w=0.5u l=2u m=1 b=0
xc line gate cap_cmim w=10u l=10u m=1
xm vss gate vss vss sg13_lv_nmos w=6u l=0.13u ng=6
.ends
.subckt ring_loads vbn line vss
xm vss vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=4
x1 vbn line vss buffer_gate
x2 vbn line vss buffer_gate
.ends

* SOFT START
* Header released at 1 ns, with the eight segments' loads on vbn. The line common mode comes
* from vddr through an rppd divider (about 0.5 V and 90 ohm), so it rises with vddr as the
* ring's does.
vsoft soft_src 0 {vdd}
rsoft soft_src soft_sl 0.2
lsoft soft_sl soft_vdd 0.5n
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src soft_en 50
xhead_s soft_vdd soft_en soft_vddr 0 rtwo_header
xbias_s soft_vddr soft_vbn soft_vplate 0 rtwo_bias
xmon_s soft_vbn 0 monitor
xtop soft_vddr line 0 rppd w=10u l=7u m=1 b=0
xbot line 0 0 rppd w=10u l=5u m=1 b=0
xl1 soft_vbn line 0 ring_loads
xl2 soft_vbn line 0 ring_loads
xl3 soft_vbn line 0 ring_loads
xl4 soft_vbn line 0 ring_loads
xl5 soft_vbn line 0 ring_loads
xl6 soft_vbn line 0 ring_loads
xl7 soft_vbn line 0 ring_loads
xl8 soft_vbn line 0 ring_loads

.control
save v(soft_vddr) v(soft_vbn) i(v.xmon_s.vmon) i(vsoft) v(xnom.vbn) i(v.xnom.vsup)
save i(v.xnom.xmon.vmon) i(v.xlo.xmon.vmon) i(v.xhi.xmon.vmon) i(v.x114.xmon.vmon)
save i(v.x120.xmon.vmon) i(v.x126.xmon.vmon) i(v.xmon_r.vmon) v(ramp_vddr)

* SOFT START RUN
tran 5p 40n 0 20p

let i_pd_ua = 999
meas tran idle avg i(vsoft) from=0.5n to=1n
let i_pd_ua = -idle*1e6

let i_soft_end = 0
meas tran i_soft_end avg i(v.xmon_s.vmon) from=38n to=40n
meas tran vddr_end avg v(soft_vddr) from=38n to=40n
let v90 = 0.9*vddr_end
* The late steps make every crossing below exist, so no measure fails; a crossing that only
* the step makes lands after 39.9 ns and fails the figures that use it.
let late = time gt 39.9e-9
let vddr_guard = v(soft_vddr) + 10*late
meas tran t90 when vddr_guard=$&v90 rise=1
let ratio = i(v.xmon_s.vmon)/i_soft_end
let error = abs(ratio - 1)
let error_guard = error*(1 - late)
meas tran t_last when error_guard=0.01 cross=last
meas tran error_end max error from=39n to=40n
let peak = 99
meas tran peak max ratio from=$&t90 to=40n

* ringing: any fall below -0.5 % once the current has been above +0.5 %
let ring_pct = 0
let ratio_guard = ratio + 10*late
meas tran t_over when ratio_guard=1.005 rise=1 from=$&t90
if t_over < 39.9e-9
  let ring_pct = 999
  meas tran after_min min ratio from=$&t_over to=40n
  let ring_pct = 100*(1 - after_min)
  if ring_pct < 0
    let ring_pct = 0
  end
end

let t_settle_ns = 999
let overshoot_pct = 999
if t90 < 39.9e-9
  if t_last < 39.9e-9
    if error_end < 0.01
      let t_settle_ns = (t_last - t90)*1e9
      let overshoot_pct = 100*(peak - 1)
    end
  end
end
let i_soft_ua = i_soft_end*1e6
let t90_ns = t90*1e9
echo "t90_ns = $&t90_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "ring_pct = $&ring_pct"
echo "i_soft_ua = $&i_soft_ua"
echo "i_pd_ua = $&i_pd_ua"

* STEADY STATE AND SLOW RAMP RUN
tran 10n 12u 0 20n

let i_ref = 0
let i_lo = 0
let i_hi = 0
let i_mid = 0
let i_minus = 0
let i_plus = 0
let i_ramp = 0
let i_supply = 1
let vbn_avg = 0
meas tran i_ref avg i(v.xnom.xmon.vmon) from=11.5u to=12u
meas tran i_minus avg i(v.xlo.xmon.vmon) from=11.5u to=12u
meas tran i_plus avg i(v.xhi.xmon.vmon) from=11.5u to=12u
meas tran i_lo avg i(v.x114.xmon.vmon) from=11.5u to=12u
meas tran i_mid avg i(v.x120.xmon.vmon) from=11.5u to=12u
meas tran i_hi avg i(v.x126.xmon.vmon) from=11.5u to=12u
meas tran i_ramp avg i(v.xmon_r.vmon) from=11.5u to=12u
meas tran i_supply avg i(v.xnom.vsup) from=11.5u to=12u
meas tran vbn_avg avg v(xnom.vbn) from=11.5u to=12u

let i_ref_ua = i_ref*1e6
let vbn_v = vbn_avg
let i_lo_ua = i_lo*1e6
let i_mid_ua = i_mid*1e6
let i_hi_ua = i_hi*1e6
let i_push_pct = 99
if i_ref > 1e-6
  let i_push_pct = 100*abs(i_plus - i_minus)/i_ref
end
let p_uw = -i_supply*vdd_level*1e6
if p_uw < 0
  let p_uw = 9999
end

* start-up verdicts: the current reaches its steady value at the same supply
let start_soft_ok = 0
if tran1.t_settle_ns < 999
  if abs(tran1.i_soft_end/i_ref - 1) < 0.01
    let start_soft_ok = 1
  end
end
let start_ramp_ok = 0
if i_ref > 1e-6
  if abs(i_ramp/i_ref - 1) < 0.01
    let start_ramp_ok = 1
  end
end

echo "i_ref_ua = $&i_ref_ua"
echo "i_lo_ua = $&i_lo_ua"
echo "i_mid_ua = $&i_mid_ua"
echo "i_hi_ua = $&i_hi_ua"
echo "i_push_pct = $&i_push_pct"
echo "vbn_v = $&vbn_v"
echo "start_soft_ok = $&start_soft_ok"
echo "start_ramp_ok = $&start_ramp_ok"
echo "p_uw = $&p_uw"
.endc
.end
