ditstubring datasheet
=====================

ditstubring is an eight-phase rotary traveling-wave oscillator (RTWO) at 14 GHz on IHP SG13G2.
It is the LO source of a 28 GHz sub-harmonic receiver and drives the mixer with eight phases 45
degrees apart. A differential line closed as a Moebius ring carries one wave that travels two
laps per period. Each of the eight segments has a maintaining amplifier on one stub and a 4-bit
binary-weighted switched-capacitor bank on a second stub at the middle of the segment. With the
tuning capacitance away from the amplifier, the second harmonic is slowed against the
fundamental, which is the distributed-stubs technique of Shehata, Keaveney and Staszewski (IEEE
JSSC 2021, section III).

Each amplifier is a back-to-back sg13_lv inverter pair. It drives its segment from the line node
two segments upstream, through a 0.6 um Metal5 route whose RC lags by about 40 degrees, so the
forward wave sees most of the gain and a ring started backward turns forward. A PMOS header
with an RC soft start powers the ring and the buffers down. A constant-gm reference biases the
amplifiers' AC-coupled PMOS gates and the tap buffers. A rectifier and comparator on the line's
common mode raises ready once the swing has crossed a trip level set by vref. Buffers on both
conductors of segments 0, 2, 4 and 6 give the eight taps. The other four segments carry the same
buffers unpowered, with their supply pin and outputs on vss, so that only the buffers' input
networks load the line there. Every tap spacing spans one tap and one dummy segment, so the
spacings stay equal.

The segment cell rtwo_seg (amplifier, bank, two buffers and local decap) is drawn in Magic and
extracted. The line, stub and route sections are lumped RLCG models outside the drawn core.

Block diagram
-------------

::

     vdd ──┬──────────────────────────────────────────────┐
     en ───┤ rtwo_header (PMOS, RC soft start, decap)      │ rtwo_detect (en-gated)
           └ rtwo_bias (constant-gm, replica) ── vbn       │ rectifier and comparator
                                                           │ on the common mode, vref
       ┌── seg0 ── seg1 ── seg2 ── ... ── seg7 ──┐         └──► ready
       │  P ═══════════════════════════════════ P ──┐  Moebius crossing inside seg7
       │  N ═══════════════════════════════════ N ──┘
       └─ each segment: amp and buffer stub ── line ── bank stub ── line ──► next
            rtwo_seg = rtwo_amp + rtwo_bank + 2 x rtwo_buf + decap (drawn)
            amp of seg k driven from seg k-2 over a Metal5 route
     code[3:0] ──► every bank     taps: buffers of seg0, 2, 4, 6 (P and N) ──► tap0..tap7
                                  dummies: buffers of seg1, 3, 5, 7, unpowered

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - en
     - in
     - high runs the ring, low powers it down; held low until vdd has settled, since en rising
       with the supply lets ready rise before the ring swings
   * - code[3:0]
     - in
     - tuning code; code 0 is the lowest frequency and a set bit takes its capacitors off the line
   * - vref
     - in
     - detector threshold from the bench, 0.072 V; open or 0 V keeps ready low
   * - ready
     - out
     - rises once the swing has crossed the trip level after en rises, holds through short
       dips of the swing, low while en is low
   * - tap0 to tap7
     - out
     - tap k lags tap 0 by k x 45 degrees, each into one mixer LO input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.14 to 1.26 V, fed through 0.2 ohm and 0.5 nH in every testbench
   * - Temperature
     - -20 to 85 C
   * - Process corners judged
     - tt at 1.2 V and 27 C; slow (ss, 1.14 V, -20 C, resistors and capacitors wcs); fast (ff,
       1.26 V, 85 C, bcs); codes 0 and 15 also at fast at -20 C and at slow at 85 C
   * - Tap load
     - one sg13_lv_nmos gate (W 6 um, L 0.13 um, 3 fingers) and 10 fF of route per tap
   * - vref
     - 0.072 V through 50 ohm
   * - en and code
     - through 50 ohm with 50 ps edges; en is held low until vdd has settled, since en rising
       with the supply lets ready rise before the ring swings; the code is meant to be set before
       en rises (see below)

Results
-------

Every figure below comes from the clean-clone CI run of commit bb77601 (``signoff run
signoff/rtwo.toml``, and ``signoff run signoff/schematic.toml`` for the row on the schematic),
the third revision, unless its source says otherwise. "Extracted" means the whole circuit with the extracted segment in all eight positions of
the ring and the header, bias and detector from their schematics. The extracted segment is the
merged netlist, in which each drawn device is the kit's multi-finger device, with the
pre_layout=0 that the extraction writes. Magic's per-finger netlist, simulated as it stands,
runs lower and misses 14.7 GHz at code 15 (14.10, 13.81 and 14.40 GHz at tt, slow and fast in a
one-off tune run on the design of acfd44b). "Model" means the behavioural
model of ``rtwo/model.py``, fitted by the model bench at the same corner on the extracted
segment. A dash is a corner at which the row is not run.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 12 18

   * - Figure (limit)
     - tt
     - slow
     - fast
     - Source
     - Status
   * - Frequency at code 0 (at most 13.3 GHz)
     - 12.61
     - 12.17
     - 13.11
     - extracted
     - met
   * - Frequency at code 15 (at least 14.7 GHz)
     - 15.22
     - 14.84
     - 15.59
     - extracted
     - met
   * - Frequency at code 0 at fast, -20 C (at most 13.3 GHz)
     - –
     - –
     - 13.26
     - extracted
     - met
   * - Frequency at code 15 at slow, 85 C (at least 14.7 GHz)
     - –
     - 14.78
     - –
     - extracted
     - met
   * - Step from code 7 to code 8 (1 to 250 MHz)
     - 179
     - 183
     - 173
     - extracted
     - met
   * - Worst tap spacing error at code 15, 3 sigma of 30 mismatch samples (at most 4 degrees)
     - 3.25
     - –
     - –
     - extracted
     - met
   * - The same on the schematic at codes 8 and 15
     - 3.14, 2.90
     - –
     - –
     - schematic
     - met
   * - Pushing at code 8 (at most 400 MHz/V)
     - 768
     - 713
     - 688
     - extracted
     - missed
   * - Pushing over that of amplifier-placed banks (at most 0.7)
     - 1.11
     - –
     - –
     - extracted
     - missed
   * - en to ready from power-down (at most 20 ns)
     - 12.5
     - 17.9
     - 9.4
     - extracted
     - met
   * - Least swing at any ring node after ready (at least 0.6 Vpp)
     - 0.856
     - 0.765
     - 0.893
     - extracted
     - met
   * - Taps toggling rail to rail at 45 +/- 22.5 degrees (8)
     - 8
     - 8
     - 8
     - extracted
     - met
   * - en to ready and least swing under mismatch, at the two lowest-vbn seeds of 400 bias draws
       (at most 20 ns, at least 0.6 Vpp): fail at typical, where ready never rose in 14 ns and the
       swing was 0.58 Vpp with no tap toggling (biastail bench on the design of 5891274)
     - never, 0.58
     - –
     - –
     - extracted
     - missed
   * - Supply power at code 8 (at most 30 mW)
     - 28.34
     - –
     - –
     - extracted
     - met
   * - Power-down current (at most 10 uA)
     - –
     - –
     - 0.36
     - extracted
     - met
   * - Largest step of the 16-code table (at most 250 MHz)
     - 217
     - 228
     - 201
     - model
     - met
   * - Smallest step of the 16-code table (above 0)
     - 131
     - 133
     - 127
     - model
     - met
   * - Model against transistors at code 8 (at most 2 %)
     - 0.44
     - 0.34
     - 0.41
     - model and extracted
     - met
   * - Forward over backward wave after a backward preset (at least 20 dB)
     - 54.4
     - 49.3
     - 54.2
     - extracted
     - met
   * - Detector trip, single-ended swing when ready rose on a swing ramped at 21 mV/ns (detect
       bench); a steady smaller swing also raises ready, later (at least 0.65 Vpp)
     - 0.682
     - 0.662
     - 0.735
     - schematic
     - met
   * - Detector trip over 30 mismatch samples (at least 0.65 Vpp)
     - 0.622 to 0.776
     - –
     - –
     - schematic
     - missed
   * - Swing when ready rises over the steady swing (at most 0.85)
     - 1.00
     - 1.00
     - 1.00
     - extracted
     - missed

The rows that are missed stand on the project's pending list with their attempts
(``signoff/pending``, ``doc/design_notes.rst``). The line swings 0.78 to 0.96 Vpp at codes 0 and
15 at every corner (tune runs of the same design), with the peaks within 0.10 to 0.20 V of the
rails (pushing bench), so the swing follows the supply and sets the pushing. The detector raises ready 4.0, 5.3
and 3.4 ns after the swing has crossed the detect bench's trip at tt, slow and fast (the start-up
runs' segment 0 swing read against that trip), by which time the swing has settled. At ss and 85 C,
outside the judged corners, the ring grows at 2.12 Np/ns but settles at only 0.50 Vpp at code 0,
and ready does not rise within the 21 ns of the run (one start-up run on the extracted segment of
4be8a1b, amp bench for the growth).

The model's pushing coefficient k_push, from code 8 at vdd and vdd + 20 mV, is 0.054, 0.055
and 0.046 per volt at tt, slow and fast (753, 745 and 655 MHz/V at code 8). Its tap offsets from
the nominal k x 45 degrees are at most 0.28 degrees at every corner, without mismatch.

Tuning table
------------

Frequency in GHz of every code at the corner's supply, from the model fitted by the model bench
on the extracted segment (the ring's small-signal resonances at codes 15, 14, 13, 11 and 7,
and transient runs of code 15 and of code 8 at vdd and vdd + 20 mV). Code 8 is compared with a
transistor run of code 8 at each corner (13.818, 13.397 and 14.274 GHz).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 12.716
     - 12.250
     - 13.216
   * - 1
     - 12.847
     - 12.383
     - 13.343
   * - 2
     - 12.980
     - 12.518
     - 13.471
   * - 3
     - 13.119
     - 12.660
     - 13.606
   * - 4
     - 13.263
     - 12.807
     - 13.745
   * - 5
     - 13.412
     - 12.960
     - 13.888
   * - 6
     - 13.564
     - 13.115
     - 14.033
   * - 7
     - 13.723
     - 13.279
     - 14.185
   * - 8
     - 13.879
     - 13.442
     - 14.332
   * - 9
     - 14.050
     - 13.619
     - 14.494
   * - 10
     - 14.224
     - 13.799
     - 14.660
   * - 11
     - 14.408
     - 13.990
     - 14.833
   * - 12
     - 14.599
     - 14.189
     - 15.014
   * - 13
     - 14.799
     - 14.398
     - 15.201
   * - 14
     - 15.002
     - 14.611
     - 15.392
   * - 15
     - 15.219
     - 14.839
     - 15.593

The fitted bank capacitance per conductor and segment at typical is 221.8 fF fixed, and 6.49,
12.81, 25.68 and 50.99 fF for bits 0 to 3, with the line model's 76.1 pH of differential
inductance per segment of 195 um. At code 0 the table reads 104, 80 and 104 MHz above the tune
bench's transistor runs at tt, slow and fast (12.611, 12.169 and 13.110 GHz), so at fast it
reaches 13.21 GHz. The transistor sweep of every code (``make sweep``) was made on the second
revision and has not been made on this one.

Special cases
-------------

Power-down
  With en low the header is off and the ring, bias and buffers are unpowered. The vdd current
  is 0.36 uA at fast and hot (leak bench).

Ready
  ready is gated by en. On the detect bench, with vref at 0.072 V, ready rose at a swing of
  0.68, 0.66 and 0.74 Vpp at tt, slow and fast on a swing ramped at 21 mV/ns; a steady smaller
  swing also raises ready, later. A 3 ns en-low pulse clears it while the swing is large (detect
  bench). In the start-up runs it rises 3.4 to 5.3 ns after the swing at segment 0 has crossed
  the detect bench's level (the same CI run, extracted segment).

vref open or at 0 V
  With vref open, ready stays below 3.6 mV while the swing is ramped to 1.2 Vpp. With vref at
  0 V, ready stays low at release with no swing (detect bench, every corner).

A code change while running
  The code is meant to be set before en rises. A change while the ring runs passes each
  switching bank through a high-loss state, because each switch gate moves slowly through
  its rhigh gate resistor (0.5 by 8 um), and the plates of the switched capacitors then settle
  through their own bias resistors. The wave stays forward throughout (over 51 dB at the end of
  every step), but the swing dips and the frequency settles slowly. The table gives the least
  swing at segment 0 after each step and the frequency drift over the last nanosecond of the
  8 ns that each code is held (``make code-change``, extracted segment, doc/records.rst). That
  record was made on the second revision and has not been made on this one.

  .. list-table::
     :header-rows: 1
     :widths: 28 24 24 24

     * - Step
       - tt
       - slow
       - fast
     * - 15 to 0
       - 0.26 Vpp, -8.6 MHz/ns
       - 0.13 Vpp, -114 MHz/ns
       - 0.38 Vpp, -1.4 MHz/ns
     * - 0 to 15
       - 0.32 Vpp, +8.8 MHz/ns
       - 0.12 Vpp, +5.3 MHz/ns
       - 0.46 Vpp, +10.4 MHz/ns
     * - 15 to 7
       - 0.30 Vpp, -7.2 MHz/ns
       - 0.17 Vpp, -30 MHz/ns
       - 0.46 Vpp, -1.1 MHz/ns
     * - 7 to 8
       - 0.14 Vpp, +4.6 MHz/ns
       - 0.075 Vpp, -1.7 MHz/ns
       - 0.42 Vpp, +7.0 MHz/ns

  ready holds high through these dips, except for 0.47 ns at slow after the step from 15 to 0,
  because the detector's hold capacitor discharges slowly.

Plots
-----

.. image:: tuning.png

Frequency against code at the three corners from the transistor sweep, with the model's table,
both of the second revision (``make sweep``), which has not been made on this one.

.. image:: startup_slow.png

Start-up from power-down at slow, code 0 (``signoff run signoff/rtwo.toml`` of the clean-clone CI
run of 4be8a1b, extracted segment).

.. image:: taps.png

The eight taps at typical, code 8 (the same run, extracted segment).

.. image:: pushing.png

Pushing and theta2 at typical for banks on their stubs and at the amplifiers (the same run,
extracted segment).

.. image:: rtwo_seg.png

The drawn segment.
