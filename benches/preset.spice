* Ring preset of the common mode for the benches that start with en high
* The line starts at its oscillating common mode instead of the DC operating point, which lies
* about 90 mV higher, so the coupling capacitors start charged as in steady oscillation and the
* ring settles within the first nanosecond. The value is the one the ring settles to at each
* corner: 0.555 V from 1.2 V up, rising by 0.42 V per volt below.
.param cm_preset={0.555 + 0.42*max(0, 1.2 - vdd)}
.ic v(xb.xtop.a0p)={cm_preset}

* Run length of these benches. The settle rule needs two agreeing 1 ns windows after the ring has
* settled, which took up to 2.3 ns at slow, 1.9 ns at typical and 1.8 ns at fast.
.csparam tstop={vdd < 1.17 ? 4.5e-9 : (vdd > 1.23 ? 4.4e-9 : 4.3e-9)}
