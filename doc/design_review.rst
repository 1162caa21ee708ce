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
     - The model bench (``rtwo/modelbench.py``) lists the four cells of the ring in its
       configuration entry, so its netlist holds the extracted rtwo_seg at the corner being
       judged. Its fitting runs and its code 8 run use that netlist, and it stops with a message
       when the netlist holds rtwo_seg from its schematic or not at all (tests/test_model.py).
     - model_step, model_monotonic and model_agreement at every corner; the planted fault
       ``code_bits_crossed``

Findings of the review of the first cut
---------------------------------------

The first cut was read netlist by netlist and its sign-off run repeated. The fixes below are in
the second revision. Figures in the fix column are from the schematic, from the bench they name,
unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pushing more than twice the limit, two thirds of it outside the ring
     - Code 8 read 958, 725 and 661 MHz/V. Holding the bias supply gave -340, the buffer supply
       -221, both +235 at typical.
     - blocker
     - rtwo_bias is a constant-gm reference with a regulated replica (0.15 to 0.29 % of current
       over 40 mV), tap buffers take the line on AC-coupled gates biased from vbn, and the
       amplifier's current comes from the same reference. On the extracted segment pushing is
       477, 272 and 573 MHz/V at typical, slow and fast, so the row stays open.
     - ``pushing`` row, ``bias_supply``, ``buffer_supply``, ``make split``
   * - Ring benches measured before settling
     - 1 to 3 ns read 14.020 GHz and 3 to 5 ns 14.052 GHz at typical, code 8.
     - serious
     - Every ring bench measures from the first pair of consecutive 1 ns windows that agree
       within 2 MHz and prints that drift (``drift_mhz``, ``settle_ns``). A ring that never
       settles gives no figure. The pushing bench reads both runs of a pair in one window once
       each agrees within 0.4 MHz.
     - ``test_settle_*`` in tests/test_measure.py, every ring bench
   * - No swing and no ready at slow
     - Common mode 0.38 V, swing 0.62 Vpp, growth about 1 neper per ns.
     - blocker
     - The NMOS gate takes the upstream node directly, so its Vgs sets the common mode (0.56 to
       0.61 V oscillating at slow). On the extracted segment the growth at slow, code 0 is 3.1
       nepers per ns from the ring's pole, and the swing there is about 0.63 Vpp, so ready rises
       at 20.4 ns against 20. This stays open.
     - ``amp_growth_slow``, ``ready_time``, ``ready_swing``
   * - Detector trip follows the common mode
     - Trip 0.58 Vpp on 0.6 V, never in the ring at 0.38 V.
     - serious
     - Rectifier and replica AC-coupled and biased from one node, the replica's input from the
       line's own common mode. The trip is the same at 0.5 vdd and +/- 0.1 V.
     - ``detect`` bench (``trip_lo_cm_vpp``, ``trip_hi_cm_vpp``), ``startup.trip_fraction``
   * - Saturated backward wave stable
     - Preset backward, still backward after 8 ns at every corner (-39 to -42 dB).
     - blocker
     - Both devices of each side take their drive from the node two segments upstream through a
       Metal5 route whose RC lags about 40 degrees, so nearly all gm is directional.
     - ``reverse_recovery``, ``amp_direction``, ``start_direction``
   * - Amplifier-placed reference was not the baseline
     - bank_at_amp = 1 hung the bank on its own 40 um stub beyond the amplifier node.
     - serious
     - bank_at_amp = 1 connects the bank at the amplifier node itself.
     - ``pushing_vs_amp``, ``harmonic_proxy_stretch``
   * - Technique invisible in theta2
     - theta2 -39.9 against -38.9 degrees, set by the clipped lower peak.
     - serious
     - The common mode now leaves room for the swing. theta2 for both placements is printed by
       the pushing bench.
     - ``pushing.theta2_stub_deg``, ``pushing.theta2_amp_deg``
   * - CI at its aim before the layout
     - 197 core-minutes before the extracted segment.
     - serious
     - KLU solver (five times faster on the extracted segment, the same waveforms), the
       amplifier-placed pushing runs at typical only, run lengths by corner from the settling
       times of the extracted segment, a common-mode preset, a 0.8 ns common-mode run ahead of
       each phase sample, start-up runs sized by corner, and unloaded dummy buffers.
     - README.md, CI user time

Findings of the review of the second revision
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Lag loss not budgeted
     - A 45 degree RC lag loads its input with omega C / 2, which can eat the growth at slow.
     - blocker
     - The lag is the route itself with no added resistor. Its input loss is printed (``g_up_ms``,
       about 1.1 mS) and counted in the growth, which the amp bench reads from the whole ring's
       pole, so the loss is inside the figure.
     - ``amp_growth_slow``, ``tune_code15`` at slow
   * - Recovery criterion
     - G_b must stay under 0.5 G_f, or a saturated backward wave stays.
     - serious
     - G_b/G_f is 0.27 to 0.40 over the corners on the extracted segment, the larger of codes 0
       and 15, with a 0.6 um route. A backward preset turns forward at every corner (+43 to +55 dB
       at the end of the reverse run).
     - ``amp_direction``, ``reverse`` bench
   * - Pushing budget at the limit
     - 50 + 100 + 250 MHz/V equals 400.
     - serious
     - Split into bias 25, buffers 50, ring 200 and interaction 25 MHz/V. ``make split`` records
       the parts on the schematic of this revision in doc/records.rst.
     - ``make split``
   * - Lag angle moves with codes and corners
     - At ff and cold, code 0, the lag is 35 degrees and G_b/G_f 0.63 with a one-segment route.
     - serious
     - Two-segment route, ratio checked at codes 0 and 15 at every corner and at the crossings.
     - ``amp_direction``, ``make crossings``
   * - Self-biased buffer keeps the supply in its Miller capacitance
     - A self-biased inverter's gain moves 12 % for 20 mV.
     - serious
     - NMOS gate biased from vbn through 6.5 kOhm, PMOS self-biased through 6.5 kOhm, both
       AC-coupled, so the line-side capacitance moves by 0.2 to 0.4 fF/V over the corners on the
       extracted segment.
     - ``buffer_supply``

Findings of the review of the drawn second revision
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pushing goes through the amplitude, which the rails set
     - Extracted segment, code 8: 480 MHz/V at tt, the swing at a0p up 55 mV for 40 mV of supply,
       the node between 0.14 and 0.95 V at 1.215 V.
     - blocker
     - The swing against supply follows the pair PMOS's gate-source voltage more than the bias
       current. The bank's off plates now sit on a level from rtwo_bias, and the pushing bench
       prints the swing at both supplies, both peaks' drops and the common mode. A supply sense
       on the amplifier's local bias lowered pushing to 184 to 253 MHz/V but lost the
       oscillation in 4 of 30 mismatch samples, so it was taken back (doc/design_notes.rst).
       With the unpowered dummies the swing reaches within 0.1 to 0.2 V of the rails and
       pushing rose to 699 to 857 MHz/V. Pushing stays over the limit.
     - ``pushing`` at every corner, ``pushing.swing_stub_v_per_v``
   * - Main function lost on the drawn segment
     - No tap reached both rails at tt (0.16 to 1.04 V) after the buffer NMOS was cut for power.
     - blocker
     - Tap buffer on 96 fF coupling capacitors with a larger NMOS and a replica-biased PMOS, 27 fF
       of line-side capacitance instead of 32.6. The dummies keep only the buffers' input
       networks: their own supply pin (vbuf) and outputs sit on vss, so they draw no power and
       load the line with 0.1 mS a conductor instead of 1.9 mS at slow. The tune bench prints the
       worst tap of each rail at codes 0 and 15, and the power of each part is read on the
       extracted segment with ``make power-split``.
     - ``main_typical``, ``main_corners``, ``supply_power``
   * - The ring barely starts at ss and 85 C
     - Forward growth at code 0 of 0.24 Np/ns at ss, 85 C, 1.14 V in the crossings record.
     - serious
     - An own row at the slow corner and 85 C. The unpowered dummies and a 2.52 um local mirror
       raised the growth there from -0.60 to 1.67 Np/ns (amp bench). The reference resistor is
       now rppd, whose current rises with temperature, and the row is met (2.12 Np/ns,
       doc/design_notes.rst).
     - ``amp_growth_slow_hot``, ``make crossings``
   * - CI over its CPU budget
     - 232 core-minutes with other runs on the machine, 200 in the project's own record.
     - serious
     - The model bench takes the bank's steps from the ring's small-signal resonance, so it runs
       three transients a corner instead of eight. The phase bench makes one run a sample and
       reads half-nanosecond windows, and the ring runs are sized to this revision's settling.
       The cost of the clean-clone run is in README.md and on the pending list.
     - ``time .ci/run``
   * - Swing floor and headroom at slow
     - 0.85 Vpp leaves 0.256 V for both peaks' drops at slow, against 0.48 V measured.
     - blocker
     - Budget of 0.78 to 0.95 Vpp and 0.30 V for both drops. The pushing bench prints both drops
       and the swing at both supplies, at every corner. With the unpowered dummies the swing at
       codes 0 and 15 is 0.82 to 0.95 Vpp at every corner, and the drops at slow are 0.12 and
       0.14 V, within the budget.
     - ``pushing.drop_top_v``, ``pushing.drop_bottom_v``
   * - Power budget in schematic figures
     - 26.4 mW on the schematic against 28.95 mW extracted.
     - serious
     - Every part as an extracted figure from ``make power-split``: amplifiers, tap buffers,
       dummies and the rest (doc/records.rst). With the dummies unpowered the total at typical
       is 28.37 mW (power bench), within the 28.5 mW of the budget.
     - ``supply_power``, ``make power-split``
   * - A slow amplitude loop passes the settle rule unsettled
     - With a 5 ns loop the 2 MHz rule passes while two thirds of the correction is missing.
     - serious
     - No amplitude loop.
     - ``pushing``
   * - Phase spacing judged off the schematic
     - Schematic, tt, code 8: 4.28 degrees at 3 sigma.
     - serious
     - Replica NMOS 0.36 by 0.78 um, output PMOS 0.14 um long. Both codes held on the schematic.
     - ``phase_spacing_schematic``
   * - Range placed for the hot fast and cold slow corners
     - Code 0 13.44 GHz at ff, -20 C; code 15 14.64 at ss, 85 C.
     - minor
     - rppd reference; bank units 2.75 um, switches 14.4 um; segment 195 um.
     - ``tune_code0_cold``, ``tune_code15_hot``
   * - Documents wider than the runs
     - en rising with vdd raises ready early; a steady sub-trip swing raises ready; per-finger
       netlist misses 14.7 GHz.
     - minor
     - en held low until vdd settles; trip tied to its ramp; merged netlist named.
     - datasheet, README
   * - Space between wide bank plates
     - Bit 0's and bit 1's Metal5 plates 0.21 um apart against 0.24 um (M5.e), which the kit's deck
       does not report between two wide lines.
     - blocker
     - Bit 0's capacitor 0.04 um toward the centre line, 0.25 um gap.
     - ``make wide-space``, segment drc
   * - Bias spread under mismatch
     - vbn 42 mV rms; the lowest of 400 draws never raised ready (biastail, 5891274).
     - blocker
     - Open: an eight-times core cut it to 14.6 mV but slowed settling at slow (design notes).
     - ``biastail`` rows, pending
