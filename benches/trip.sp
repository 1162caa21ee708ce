rtwo_detect trip level under mismatch

.param vref_nom=0.072 fline=14e9 cm={0.5*vdd}
.csparam vdd_level={vdd}

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
Ren en_src en 50

* LINE SWING
* Control voltage equal to the single-ended peak-to-peak swing, ramped 0.021 Vpp per ns.
Vswing swing 0 pwl(0 0 2n 0 2.05n 0.4 30n 1.0)
Bp p_src 0 v = {cm} + 0.5*v(swing)*sin(2*pi*fline*time)
Bn n_src 0 v = {cm} - 0.5*v(swing)*sin(2*pi*fline*time)
Rp p_src p 60
Rn n_src n 60

Vref vref_src 0 {vref_nom}
Rref vref_src vref 50

Xdet p n vref en ready vdd 0 rtwo_detect
Cready ready 0 20f

.control
save v(ready) v(swing)
tran 2p 30n 0 3p
let half = 0.5*vdd_level

* The ramp overstates the trip level by up to 0.08 Vpp through the detector delay.
let trip_vpp = 99
meas tran ready_peak max v(ready) from=2n to=30n
if ready_peak > half
  meas tran t_trip when v(ready)=$&half rise=1 from=2n
  meas tran trip_found find v(swing) at=$&t_trip
  let trip_vpp = trip_found
end
echo "trip_vpp = $&trip_vpp"
.endc
.end
