* Ring preset of the common mode for the benches that start with en high
* The line starts at its oscillating common mode instead of the DC operating point, which lies
* about 90 mV higher, so the coupling capacitors start charged as in steady oscillation and the
* ring settles within the first nanosecond. The value is the one the ring settles to at code 8
* at each corner, within 15 mV over the codes.
.param cm_preset={vdd < 1.17 ? 0.59 : (vdd > 1.23 ? 0.527 : 0.556)}
.ic v(xb.xtop.a0p)={cm_preset}

* Run length of these benches. The settle rule needs two agreeing 1 ns windows after the ring has
* settled, which took up to 0.5 ns at slow, 1.9 ns at typical and 1.2 ns at fast in runs of this revision.
.csparam tstop={vdd < 1.17 ? 3.6e-9 : (vdd > 1.23 ? 3.6e-9 : 4.3e-9)}
