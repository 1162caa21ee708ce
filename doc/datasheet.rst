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
buffers with unloaded outputs, and every tap spacing spans one loaded and one unloaded segment,
so the spacings stay equal.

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
     - high runs the ring, low powers it down
   * - code[3:0]
     - in
     - tuning code; code 0 is the lowest frequency and a set bit takes its capacitors off the line
   * - vref
     - in
     - detector threshold from the bench, 0.05 V; open or 0 V keeps ready low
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
       1.26 V, 85 C, bcs)
   * - Tap load
     - one sg13_lv_nmos gate (W 6 um, L 0.13 um, 3 fingers) and 10 fF of route per tap
   * - vref
     - 0.05 V through 50 ohm
   * - en and code
     - through 50 ohm with 50 ps edges; the code is meant to be set before en rises (see below)

Results
-------

Every figure below comes from the clean-clone CI run of commit 34ec7f8 (``signoff run
signoff/rtwo.toml``), unless its source says otherwise. That run is of the second revision. The
third revision (reworked tap buffers, the bank's off plates on a level from rtwo_bias, the
amplifier's mirror trimmed for power) has not been restated here yet, and its sign-off figures
are in README.md. "Extracted" means the whole circuit with
the extracted segment in all eight positions of the ring and the header, bias and detector from
their schematics. "Model" means the behavioural model of ``rtwo/model.py``, fitted by the model
bench at the same corner on the extracted segment. A dash is a corner at which the row is not run.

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
     - 12.67
     - 12.29
     - 13.12
     - extracted
     - met
   * - Frequency at code 15 (at least 14.7 GHz)
     - 15.27
     - 14.95
     - 15.60
     - extracted
     - met
   * - Step from code 7 to code 8 (1 to 250 MHz)
     - 181
     - 184
     - 175
     - extracted
     - met
   * - Worst tap spacing error, 3 sigma of 30 mismatch samples (at most 4 degrees)
     - 2.19
     - –
     - –
     - extracted
     - met
   * - Pushing at code 8 (at most 400 MHz/V)
     - 477
     - 272
     - 573
     - extracted
     - missed
   * - Pushing over that of amplifier-placed banks (at most 0.7)
     - 1.22
     - –
     - –
     - extracted
     - missed
   * - en to ready from power-down (at most 20 ns)
     - 14.5
     - 20.4
     - 10.9
     - extracted
     - missed at slow
   * - Least swing at any ring node after ready (at least 0.6 Vpp)
     - 0.732
     - 0.628
     - 0.751
     - extracted
     - met
   * - Taps toggling rail to rail at 45 +/- 22.5 degrees (8)
     - 0
     - 0
     - 0
     - extracted
     - missed
   * - Supply power at code 8 (at most 30 mW)
     - 28.95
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
     - 233
     - 241
     - 217
     - model
     - met
   * - Smallest step of the 16-code table (above 0)
     - 135
     - 135
     - 132
     - model
     - met
   * - Model against transistors at code 8 (at most 2 %)
     - 0.17
     - 0.13
     - 0.15
     - model and extracted
     - met
   * - Forward over backward wave after a backward preset (at least 20 dB)
     - 55.2
     - 43.1
     - 53.2
     - extracted
     - met
   * - Detector trip, single-ended swing (at least 0.65 Vpp)
     - 0.615
     - 0.625
     - 0.634
     - schematic
     - missed

The rows that are missed stand on the project's pending list with their attempts
(``signoff/pending``, ``doc/design_notes.rst``). At slow, code 0, the ring settles near 0.63 Vpp,
just above the detector's trip of about 0.62 Vpp, so ready rises late. On the drawn segment the
taps settle between 0.16 and 1.04 V at typical into the mixer load, short of the 10 % rail
margin that a good tap needs.

The model's pushing coefficient k_push, from code 8 at vdd +/- 20 mV, is 0.034, 0.021 and 0.039
per volt at tt, slow and fast (471, 280 and 559 MHz/V at code 8). Its tap offsets from the
nominal k x 45 degrees are at most 0.3 degrees at every corner, without mismatch.

Tuning table
------------

Frequency in GHz of every code at the corner's supply, from the model fitted by the model bench
on the extracted segment (codes 15, 14, 13, 11 and 7 and code 8 at vdd +/- 20 mV). Code 8 is
compared with a transistor run of code 8 at each corner (13.879, 13.524 and 14.285 GHz).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 12.652
     - 12.283
     - 13.099
   * - 1
     - 12.790
     - 12.422
     - 13.232
   * - 2
     - 12.925
     - 12.557
     - 13.364
   * - 3
     - 13.072
     - 12.706
     - 13.506
   * - 4
     - 13.217
     - 12.853
     - 13.648
   * - 5
     - 13.374
     - 13.013
     - 13.799
   * - 6
     - 13.529
     - 13.168
     - 13.949
   * - 7
     - 13.698
     - 13.340
     - 14.110
   * - 8
     - 13.855
     - 13.505
     - 14.263
   * - 9
     - 14.037
     - 13.691
     - 14.436
   * - 10
     - 14.216
     - 13.872
     - 14.607
   * - 11
     - 14.413
     - 14.074
     - 14.792
   * - 12
     - 14.607
     - 14.274
     - 14.980
   * - 13
     - 14.821
     - 14.494
     - 15.181
   * - 14
     - 15.032
     - 14.710
     - 15.380
   * - 15
     - 15.265
     - 14.951
     - 15.597

The fitted bank capacitance per conductor and segment at typical is 213.8 fF fixed, and 6.69,
13.0, 26.0 and 51.7 fF for bits 0 to 3, with the line model's 78.4 pH of differential inductance
per segment. A transistor run of every code at the three corners (``make sweep``, extracted
segment, doc/records.rst) lies within 24 MHz of this table, the model reading low by at most
0.17 % at codes 0 and 8, where the most bits are cleared.

Special cases
-------------

Power-down
  With en low the header is off and the ring, bias and buffers are unpowered. The vdd current
  is 0.36 uA at fast and hot (leak bench).

Ready
  ready is gated by en. It rises once the swing at segment 0 has crossed the trip level, about
  0.62 Vpp with vref at 0.05 V, and a 3 ns en-low pulse clears it while the swing is large
  (detect bench). The trip lies close to the steady swing at slow, code 0, so ready rises there
  only at about 20 ns.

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
  8 ns that each code is held (``make code-change``, extracted segment, doc/records.rst).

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

Frequency against code at the three corners from the transistor sweep, with the model's table.

.. image:: startup_slow.png

Start-up from power-down at slow, code 0 (sign-off run, extracted segment).

.. image:: taps.png

The eight taps at typical, code 8 (sign-off run, extracted segment).

.. image:: pushing.png

Pushing and theta2 at typical for banks on their stubs and at the amplifiers (sign-off run,
extracted segment).

.. image:: rtwo_seg.png

The drawn segment.
