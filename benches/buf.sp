rtwo_buf line-side capacitance, tap swing, delay and power

.param cm={0.5*vdd} fline=14e9 drop=0.02
.csparam vdd_level={vdd}
.csparam cm_nom={cm}
.csparam drop_level={drop}
.csparam fline_level={fline}

* The buffer is a leaf inside rtwo_seg, which the deck does not place, so its netlist comes in here.
.include build/xschem/rtwo_buf.spice

* SUPPLY AND BIAS
* vddr sits below vdd by the header's drop. The bias cell runs from the same vddr, so both move
* in the capacitance steps, as in the ring. Vbuf carries the buffer's own current.
Vsup sup 0 {vdd-drop}
Rsup sup vddr 0.2
XBIAS vddr vbn vplate 0 rtwo_bias
Vbuf vddr vbuf 0

* LINE
* A sine on the line's common mode through the line's 60 Ohm. The large-signal runs set its
* amplitude to the ends of the line's swing, 0.78 and 0.95 Vpp.
Vcm cm_node 0 {cm}
Vsig line_src cm_node dc 0 ac 0 sin(0 0.39 {fline})
Rline line_src line 60
Vsense line in 0

* BUFFER AND MIXER INPUT
XBUF in tap vbuf 0 vbn rtwo_buf
XMIX 0 tap 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
XROUTE tap 0 cparasitic c=10f

.control
set noaskquit
let omega = 2*pi*fline_level
let vddr_nom = vdd_level - drop_level
let period = 1/fline_level
set vddr_nom = "$&vddr_nom"
set omega = "$&omega"
set period = "$&period"

* SMALL SIGNAL
* Input admittance at 14 GHz with vddr at -20, 0 and +20 mV.
alter @vsig[acmag] = 1
foreach k 0 1 2
  let vset = $vddr_nom + 0.02*($k - 1)
  alter @vsup[dc] = $&vset
  ac lin 1 14e9 14e9
  let c = 1e15*imag(i(vsense)/v(in))/$omega
  set c_ac_$k = "$&c"
end
alter @vsig[acmag] = 0

* LARGE SIGNAL
* For each swing, runs 0 to 2 step vddr at the nominal common mode, runs 3 and 4 take the
* common mode to 0.45 and 0.70 V. Each settles 3.5 ns, then seven periods are read on a fixed
* grid. Tap levels and duty are the worst over all ten runs, power and delay are those of the
* nominal run of each swing.
set duty_worst = 50
set runs = 0
* results live in the constants plot, which every analysis below leaves in place
setplot const
let tl = vector(2)*0
let th = vector(2)*0 + 9
let pw = vector(2)*0 + 99999
let dl = vector(2)*0 + 999
let ctr = vector(10)*0
foreach j 0 1
  if $j = 0
    alter @vsig[sin] = [ 0 0.39 $&fline_level ]
  else
    alter @vsig[sin] = [ 0 0.475 $&fline_level ]
  end
  let cmset = cm_nom
  set cmset = "$&cmset"
  foreach k 0 1 2 3 4
    set vset = $vddr_nom
    if $k < 3
      let vset = $vddr_nom + 0.02*($k - 1)
      set vset = "$&vset"
    end
    if $k = 3
      set cmset = 0.45
    end
    if $k = 4
      set cmset = 0.70
    end
    alter @vsup[dc] = $vset
    alter @vcm[dc] = $cmset
    tran 0.357142857p 4n 3.5n 0.357142857p
    linearize v(in) i(vsense) v(tap) i(vbuf)
    let count = $runs + 1
    set runs = "$&count"
    let phase = $omega*time
    let vr = 2*mean(v(in)*cos(phase))
    let vi = -2*mean(v(in)*sin(phase))
    let ir = 2*mean(i(vsense)*cos(phase))
    let ii = -2*mean(i(vsense)*sin(phase))
    let c = 1e15*(ii*vr - ir*vi)/(vr*vr + vi*vi)/$omega
    let const.ctr[5*$j + $k] = c

    * tap levels, worst cycle
    let half = 0.5*$vset
    let cycle = 0
    while cycle < 7
      let t0 = 3.5e-9 + cycle*$period
      let t1 = t0 + $period
      let tap_low = 9
      let tap_high = 0
      meas tran tap_low min v(tap) from=$&t0 to=$&t1
      meas tran tap_high max v(tap) from=$&t0 to=$&t1
      if tap_low > const.tl[$j]
        let const.tl[$j] = tap_low
      end
      if tap_high < const.th[$j]
        let const.th[$j] = tap_high
      end
      let cycle = cycle + 1
    end

    * duty cycle, tap above half of vddr
    let duty = 100*mean(v(tap) gt half)
    if abs(duty - 50) > abs($duty_worst - 50)
      set duty_worst = "$&duty"
    end

    if $k = 1
      let p = 1e6*mean(i(vbuf))*$vset
      let const.pw[$j] = p

      * delay, line crossing its common mode to the inverted tap crossing half of vddr
      let delay_sum = 0
      let edges = 0
      let edge = 1
      while edge < 5
        let t_line = 0
        let t_tap = 0
        meas tran t_line when v(in)=$cmset rise=$&edge
        meas tran t_tap when v(tap)=$&half fall=1 td=$&t_line
        if t_tap > t_line
          let delay_sum = delay_sum + t_tap - t_line
          let edges = edges + 1
        end
        meas tran t_line when v(in)=$cmset fall=$&edge
        meas tran t_tap when v(tap)=$&half rise=1 td=$&t_line
        if t_tap > t_line
          let delay_sum = delay_sum + t_tap - t_line
          let edges = edges + 1
        end
        let edge = edge + 1
      end
      let delay = 999
      if edges = 8
        let delay = 1e12*delay_sum/edges
      end
      let const.dl[$j] = delay
    end
  end
end

let c_in_ff = $c_ac_1
let c_in_lo_ff = $c_ac_0
let c_in_hi_ff = $c_ac_2
let dc_dv_ff_per_v = ($c_ac_2 - $c_ac_0)/0.04
let c_tran_ff = const.ctr[1]
let c_tran_lo_ff = const.ctr[0]
let c_tran_hi_ff = const.ctr[2]
let dc_dv_tran_ff_per_v = (const.ctr[2] - const.ctr[0])/0.04
let c_tran_095_ff = const.ctr[6]
let tap_low_v = vecmax(const.tl)
let tap_high_v = vecmin(const.th)
let tap_low_078_v = const.tl[0]
let tap_high_078_v = const.th[0]
let tap_low_095_v = const.tl[1]
let tap_high_095_v = const.th[1]
let duty_pct = $duty_worst
let delay_ps = const.dl[0]
let delay_095_ps = const.dl[1]
let p_uw = const.pw[0]
let p_095_uw = const.pw[1]

* a run that did not finish fails every large-signal figure
if $runs < 10
  let tap_low_v = 9
  let tap_high_v = 0
  let duty_pct = 0
  let delay_ps = 999
end

echo "c_in_ff = $&c_in_ff"
echo "c_in_lo_ff = $&c_in_lo_ff"
echo "c_in_hi_ff = $&c_in_hi_ff"
echo "dc_dv_ff_per_v = $&dc_dv_ff_per_v"
echo "c_tran_ff = $&c_tran_ff"
echo "c_tran_lo_ff = $&c_tran_lo_ff"
echo "c_tran_hi_ff = $&c_tran_hi_ff"
echo "dc_dv_tran_ff_per_v = $&dc_dv_tran_ff_per_v"
echo "c_tran_095_ff = $&c_tran_095_ff"
echo "tap_low_v = $&tap_low_v"
echo "tap_high_v = $&tap_high_v"
echo "tap_low_078_v = $&tap_low_078_v"
echo "tap_high_078_v = $&tap_high_078_v"
echo "tap_low_095_v = $&tap_low_095_v"
echo "tap_high_095_v = $&tap_high_095_v"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "delay_095_ps = $&delay_095_ps"
echo "p_uw = $&p_uw"
echo "p_095_uw = $&p_095_uw"
.endc
.end
