* Ring preset of the common mode for the benches that start with en high
* The line starts at its oscillating common mode instead of the DC operating point, which lies
* about 90 mV higher, so the coupling capacitors start charged as in steady oscillation and the
* ring settles within the first nanosecond. The value is the one the ring settles to at each
* corner: 0.564 V from 1.2 V up, rising by 0.2 V per volt below.
.param cm_preset={0.564 + 0.2*max(0, 1.2 - vdd)}
.ic v(xb.xtop.a0p)={cm_preset}

* Run length of these benches. The settle rule needs two agreeing 1 ns windows after the ring has
* settled, which took up to 2.4 ns at slow and 1.0 ns at typical and fast.
.csparam tstop={vdd < 1.17 ? 4.6e-9 : 3.5e-9}
