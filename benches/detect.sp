rtwo_detect threshold, enable and power-down bench

* THRESHOLD, LINE FREQUENCY AND COMMON MODE
.param vref_nom=0.072 fline=14e9 cm={0.5*vdd}
.csparam vdd_level={vdd}

* SUPPLIES AND ENABLES
Vdd_a vdd_a_src 0 {vdd}
Rdd_a vdd_a_src vdd_a 0.2
Vdd_b vdd_b_src 0 {vdd}
Rdd_b vdd_b_src vdd_b 0.2
Vdd_c vdd_c_src 0 {vdd}
Rdd_c vdd_c_src vdd_c 0.2
Vdd_d vdd_d_src 0 {vdd}
Rdd_d vdd_d_src vdd_d 0.2
Vdd_e vdd_e_src 0 {vdd}
Rdd_e vdd_e_src vdd_e 0.2
Vdd_f vdd_f_src 0 {vdd}
Rdd_f vdd_f_src vdd_f 0.2

Ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
Ren_a en_src en_a 50
Ren_b en_src en_b 50
Ren_d en_src en_d 50
Ren_e en_src en_e 50
Ren_f en_src en_f 50
* Released at 1 ns, pulsed low from 15 to 18 ns, powered down from 25 ns
Ven_c en_c_src 0 pwl(0 0 1n 0 1.05n {vdd} 15n {vdd} 15.05n 0 18n 0 18.05n {vdd} 25n {vdd} 25.05n 0)
Ren_c en_c_src en_c 50

* LINE SWING
* Control voltages equal the single-ended peak-to-peak swing. The slow ramp drives d on the
* common mode cm, e on cm - 0.1 V and f on cm + 0.1 V.
Vswing swing 0 pwl(0 0 2n 0 12n 1.2 24n 1.2 24.5n 0)
Vswing_slow swing_slow 0 pwl(0 0 2n 0 2.05n 0.4 30n 1.0)

Bp_fast p_fast 0 v = {cm} + 0.5*v(swing)*sin(2*pi*fline*time)
Bn_fast n_fast 0 v = {cm} - 0.5*v(swing)*sin(2*pi*fline*time)
Bp_slow p_slow 0 v = {cm} + 0.5*v(swing_slow)*sin(2*pi*fline*time)
Bn_slow n_slow 0 v = {cm} - 0.5*v(swing_slow)*sin(2*pi*fline*time)
Bp_low p_low 0 v = {cm-0.1} + 0.5*v(swing_slow)*sin(2*pi*fline*time)
Bn_low n_low 0 v = {cm-0.1} - 0.5*v(swing_slow)*sin(2*pi*fline*time)
Bp_high p_high 0 v = {cm+0.1} + 0.5*v(swing_slow)*sin(2*pi*fline*time)
Bn_high n_high 0 v = {cm+0.1} - 0.5*v(swing_slow)*sin(2*pi*fline*time)

Rp_a p_fast p_a 60
Rn_a n_fast n_a 60
Rp_b p_fast p_b 60
Rn_b n_fast n_b 60
Rp_c p_fast p_c 60
Rn_c n_fast n_c 60
Rp_d p_slow p_d 60
Rn_d n_slow n_d 60
Rp_e p_low p_e 60
Rn_e n_low n_e 60
Rp_f p_high p_f 60
Rn_f n_high n_f 60

* REFERENCES
Vref_zero vref_zero 0 0
Rref_b vref_zero vref_b 50
Vref_nom vref_src 0 {vref_nom}
Rref_c vref_src vref_c 50
Rref_d vref_src vref_d 50
Rref_e vref_src vref_e 50
Rref_f vref_src vref_f 50

* DETECTORS
* a: vref left open, b: vref at 0 V, c: nominal vref with an en-low pulse, d to f: slow ramp for the trip level
Xdet_a p_a n_a vref_a en_a ready_a vdd_a 0 rtwo_detect
Xdet_b p_b n_b vref_b en_b ready_b vdd_b 0 rtwo_detect
Xdet_c p_c n_c vref_c en_c ready_c vdd_c 0 rtwo_detect
Xdet_d p_d n_d vref_d en_d ready_d vdd_d 0 rtwo_detect
Xdet_e p_e n_e vref_e en_e ready_e vdd_e 0 rtwo_detect
Xdet_f p_f n_f vref_f en_f ready_f vdd_f 0 rtwo_detect
Cready_a ready_a 0 20f
Cready_b ready_b 0 20f
Cready_c ready_c 0 20f
Cready_d ready_d 0 20f
Cready_e ready_e 0 20f
Cready_f ready_f 0 20f

.control
save v(ready_a) v(ready_b) v(ready_c) v(ready_d) v(ready_e) v(ready_f) v(swing_slow) i(vdd_c)
tran 2p 30n 0 3p

let half = 0.5*vdd_level
let low = 0.2*vdd_level
let high = 0.8*vdd_level

* OPEN VREF
meas tran open_peak max v(ready_a) from=0 to=30n
let ready_open_v = open_peak

* VREF AT ZERO
meas tran zero_peak max v(ready_b) from=0.5n to=2n
let ready_zero_v = zero_peak
let vref_zero_ok = 0
if zero_peak < low
  let vref_zero_ok = 1
end

* TRIP LEVEL
* The ramp rises 0.021 Vpp per ns, so trip_vpp is the swing reached when ready rises and
* includes the detector's delay; a steady smaller swing also raises ready, later.
let trip_vpp = 99
meas tran ready_d_peak max v(ready_d) from=2n to=30n
if ready_d_peak > half
  meas tran t_trip when v(ready_d)=$&half rise=1 from=2n
  meas tran trip_found find v(swing_slow) at=$&t_trip
  let trip_vpp = trip_found
end
let trip_lo_cm_vpp = 99
meas tran ready_e_peak max v(ready_e) from=2n to=30n
if ready_e_peak > half
  meas tran t_trip_e when v(ready_e)=$&half rise=1 from=2n
  meas tran trip_found_e find v(swing_slow) at=$&t_trip_e
  let trip_lo_cm_vpp = trip_found_e
end
let trip_hi_cm_vpp = 99
meas tran ready_f_peak max v(ready_f) from=2n to=30n
if ready_f_peak > half
  meas tran t_trip_f when v(ready_f)=$&half rise=1 from=2n
  meas tran trip_found_f find v(swing_slow) at=$&t_trip_f
  let trip_hi_cm_vpp = trip_found_f
end

* DETECTION DELAY
let t_detect_ns = 99
meas tran ready_c_peak max v(ready_c) from=2n to=15n
if ready_c_peak > half
  if trip_vpp < 1.2
    meas tran t_ready when v(ready_c)=$&half rise=1 from=2n
    let t_cross = 2e-9 + 10e-9*trip_vpp/1.2
    let t_detect_ns = (t_ready - t_cross)*1e9
  end
end

* EN-LOW PULSE
let ready_pulse_low = 0
meas tran ready_before min v(ready_c) from=14n to=15n
meas tran ready_during max v(ready_c) from=15.5n to=18n
if ready_before > high
  if ready_during < low
    let ready_pulse_low = 1
  end
end

* SUPPLY CURRENTS
meas tran i_on avg i(vdd_c) from=12n to=15n
meas tran i_off avg i(vdd_c) from=27n to=30n
let p_on_uw = -i_on*vdd_level*1e6
* The power-down window still holds the tail of the release transient, which flows back into
* vdd, so the magnitude is reported.
let i_pd_ua = abs(i_off)*1e6

echo "ready_open_v = $&ready_open_v"
echo "ready_zero_v = $&ready_zero_v"
echo "vref_zero_ok = $&vref_zero_ok"
echo "trip_vpp = $&trip_vpp"
echo "trip_lo_cm_vpp = $&trip_lo_cm_vpp"
echo "trip_hi_cm_vpp = $&trip_hi_cm_vpp"
echo "t_detect_ns = $&t_detect_ns"
echo "ready_pulse_low = $&ready_pulse_low"
echo "i_pd_ua = $&i_pd_ua"
echo "p_on_uw = $&p_on_uw"
.endc
.end
