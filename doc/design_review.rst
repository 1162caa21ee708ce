Design review
=============

The plan was reviewed before any circuit was built, and again after a second reading of the plan and
the specification. Each finding below was worked from a concrete case. The table keeps the case, how
serious it was, what we changed, and the bench, row or recorded run that covers it. The failing
cases are the reviewers' hand calculations. Figures in the fix column are from the schematic, from
the sign-off run or the bench that they name. A finding whose fix is not yet shown in simulation
says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Inverter pair gm at slow
     - ss, -20 C, 1.106 V at the ring leaves about 0.17 V of drive at balance, so a DC-coupled pair
       gives 1.1 mS against the 4.4 mS needed at code 0.
     - blocker
     - NMOS gates AC-coupled through cap_cmim and biased from the replica in rtwo_bias. PMOS gates
       stay DC-coupled and set the line common mode.
     - ``amp`` bench (``gm_n_ms``, ``gm_p_ms``, ``g_pair_ms`` at every corner), ``tune`` at code 0
       at slow
   * - Direction of rotation left to chance
     - A quarter-segment gate offset gives a forward to backward gain ratio of 1.02 to 1.05, so a
       large share of noise seeds start backward and swap I and Q.
     - blocker
     - Steering transconductor in rtwo_amp, fed from the previous segment through a 53 to 63 degree
       RC lag (amp bench, ``lag_deg`` over the corners). Start-up noise is a seeded trrandom current. Every ring bench fits the sixteen
       amplifier nodes and gives no figure unless the forward wave is 20 dB above the backward one.
     - ``startup.forward_db``, ``reverse`` bench, every ring bench's direction check
   * - Fixed capacitance undercounted
     - Gate-drain overlap counted once, buffer Miller capacitance, bank off capacitance and the gate
       route were missing, which put code 15 below 14.7 GHz.
     - blocker
     - Budget recounted. Amplifier and buffer capacitance are read from .ac at the operating point
       (``amp`` bench, ``c_amp_ff``). Every route between segments is a modelled wire.
     - ``tune.f15_ghz``
   * - Inter-segment routes missing from the ring
     - A uniform rule put segment 0's steering input on its own conductor across the Moebius
       crossing, which turns that pair's gain into loss.
     - serious
     - Every steering route is a ``rtwo_route`` instance in ``rtwo_ring``. Segment 0 takes segment
       7's conductors crossed, and the crossing lies inside segment 7 after its bank node.
     - ``startup.swing_spread`` over the sixteen amplifier nodes
   * - Phase budget missed a factor of root two
     - A spacing is the difference of two tap delays, so 0.15 ps per buffer gives up to 3.9 degrees
       at 15.3 GHz from the buffers alone.
     - serious
     - Tap path delay sigma budget of 0.10 ps. The phase bench runs at code 15.
     - ``phase_spacing`` (30 samples), ``phase.lag0_deg`` to ``lag7_deg``
   * - ready not gated by en, false ready on a bad vref
     - A vdd-biased detector draws about 0.5 mA in power-down, and vref at 0 V or open lets the
       comparator offset decide ready.
     - serious
     - en cuts the detector bias and clamps its hold node, ready is NOR of en_b and the comparator,
       a built-in offset keeps ready low at vref 0 V, and a rhigh pull-up makes an open vref mean
       never ready.
     - ``leak``, ``detect`` bench (``ready_open_v``, ``vref_zero_ok``, ``ready_pulse_low``)
   * - Detector mismatch as wide as its trip window
     - Sense devices small enough for 2 fF have sigma Vt near 14 mV, about one sigma of the window.
     - serious
     - The comparator pair and resistors are the large matched parts. The sense followers are
       still small. The steady swing is 0.73 Vpp at typical, short of the 1.0 Vpp planned for slow,
       so vref is 0.065 V and the trip is 0.64 Vpp at typical.
     - not yet run: the 30-sample mismatch start-up at slow
   * - CPU budget did not close
     - About 104 ring transients starting from en would take about 98 minutes of CI.
     - serious
     - One start-up run per corner. The other ring benches start with en high from a forward
       preset, settle 1 ns and measure 2 ns. Noise sources are only placed in the start-up bench,
       because each trrandom step is a time-step breakpoint.
     - CI wall time and cost per simulated nanosecond in README.md

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Steering too weak to set the direction
     - Slow, code 0, release from power-down. The steering adds about 0.15 mS to the forward wave
       against about 1 mS of excess gain, so a start that tips backward saturates backward and
       stays there, and one CI seed cannot show it.
     - blocker
     - Confirmed at every corner: preset backward at code 0, the ring is still backward after
       8 ns (forward over backward -39 to -42 dB). In a reduced ring with a lumped line, tripling
       the steering devices did not turn it. No fix yet.
       The case is the project's own row ``reverse_recovery`` at every corner, listed as pending.
     - ``reverse`` bench and row, every corner. The 20-seed start-up record is not built yet.
   * - Second harmonic blind to the bank
     - With one switch between two capacitors the even mode, which carries the second harmonic,
       sees only the switch-node parasitics, so moving the bank cannot change the pushing ratio.
     - serious
     - Each conductor's capacitor switches to vss through its own NMOS. An on unit now loads the
       even mode with 7.7 fF per conductor against 2.7 fF off at 28 GHz, from a one-off .ac bench of
       the bank alone that is not kept. The pushing ratio is
       still 0.87 at typical against 0.7, so the row stays pending.
     - ``pushing.push_ratio``, ``pushing.proxy_ratio``
   * - Model fitted to the schematic
     - Extraction that adds 5 fF per segment moves code 8 by about 300 MHz, while a model fitted
       and compared on the schematic still agrees with itself.
     - serious
     - Not built yet. The model bench must include the extracted rtwo_seg netlist in its fitting
       runs and in its code 8 comparison, and fail when that netlist is missing. This rule stands
       with the model's entry on the pending list.
     - model rows, once the model bench exists
