Design notes
============

Each note keeps one failure met in the design, with its cause and the fix taken. The first part
covers the first cut, the second part the revision that closed the corners on the schematic, and
the third part the drawn segment. Figures of the first two parts are from the schematic. A
figure cited from "the sign-off run" comes from the committed design's ``signoff run
signoff/rtwo.toml``. The others come from one-off ngspice runs of the whole ring at that step of
the design, not kept, or from the bench that the note names.

First cut
---------

Tap buffer stuck near a rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first buffer was a DC-coupled inverter sized for a line common mode of 0.5 to 0.7 V. The
amplifier's PMOS set the line at 0.39 V (tt) and 0.32 V (slow), so the inverter sat near its high
rail and did not toggle. The buffer now takes the line on its PMOS gate directly and on its NMOS
gate through cap_cmim, with a rhigh from the output that biases the NMOS to carry the PMOS current.
The PMOS then idles at the amplifier's own current density, which tracks the line's common mode.

Tap buffer short of the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 4 um devices the taps reached 0.03 to 0.93 V in the ring, below the 90 % of supply that a
good tap needs, and no tap counted as good. A second inverter after it was tried. Its first stage
then swung rail to rail, but the second stage either lost its duty cycle or could not drive the
mixer load at 14 GHz. Doubling the single stage (PMOS 8 um, NMOS 9 um) gave -0.04 to 1.12 V and
eight good taps. Its input capacitance is 23.4 fF into the mixer load (``c_buf_ff`` of the amp bench at tt), 11.7 fF differential for the two buffers of a segment.

Unloaded dummies loaded the line unevenly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
An unloaded buffer shows about 3 fF more input capacitance than a loaded one, because its gain
and so its Miller capacitance is higher. The odd segments' buffers now drive a copy of the mixer's
LO input (``rtwo_dummy`` in ``rtwo_ring``), so every segment loads the line alike.

Frequency low after the buffer change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 250 um segments the ring ran at 12.40, 13.52 and 14.75 GHz at codes 0, 8 and 15. The larger
buffers then moved code 8 to 13.17 GHz. The segment was shortened to 225 um, which lowers the
line's inductance by 10 % and its capacitance by a small part of the total. The sign-off run then
gave 12.91, 14.04 and 15.26 GHz at typical, and codes 0 and 15 within their limits at slow and
fast.

Steering does not turn a backward wave
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The steering transconductor gives 0.15 mS of gain to a forward wave and none to a backward one
(amp bench at tt, ``g_steer_fwd_ms`` and ``g_steer_bwd_ms``).
Started from a backward preset at code 0, the ring stayed backward (forward over backward
-41 dB after 8 ns at tt in the sign-off run, -39 dB at slow, -42 dB at fast). A saturated wave
suppresses the other direction, so the steering sets the direction only while the amplitude grows
from noise. In a reduced ring with a lumped line, tripling the steering devices did not turn it
either. This is open, and the ``reverse_recovery`` row stays on the pending list.

Simulation slowed by noise breakpoints
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every ring bench first carried the start-up noise sources at zero amplitude. Each trrandom step is
a breakpoint, so a 1 ps step halved the mean time step and doubled the run time. The sources are
now placed only when a bench asks for noise, and step every 5 ps at 1.3 uA rms, the same spectral
density as before.

Probes of segment 0
~~~~~~~~~~~~~~~~~~~
Segment 0's amplifier nodes are pins of ``rtwo_ring``, so ngspice names them one level up
(``xb.xtop.a0p``). A kick source written with the ring's own path made a new floating node, and
the ring still started from the other fifteen. Every ring bench now fails when node a0p does not
oscillate, because the frequency is read from it.

Header leakage
~~~~~~~~~~~~~~
A low-voltage PMOS header wide enough for a 30 mV drop at slow leaks 14 to 60 uA at fast. The
header is a thick-oxide sg13_hv_pmos of 19.2 mm, which leaks about 0.3 uA.

Detector trip at the steady swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With vref at 0.09 V the detector tripped at 0.73 Vpp, and the loaded ring settled at 0.73 Vpp at
typical, so ready rose slowly and late. vref is now 0.065 V, which trips at 0.64 Vpp at typical
and 0.58 Vpp at slow. The swing itself is short of the plan and is the first item for the corners.

Second revision
---------------

Directional drive lost in its own lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first attempt kept the cross-coupled PMOS and drove the AC-coupled NMOS gates from two
segments upstream through the first cut's 4.8 kOhm rppd lag. Into a 9 um gate that lag is about
80 degrees and divides the signal by six, so the forward pair conductance fell to 0.85 mS at
typical (amp bench of that step). Without the added resistor the route's own RC gave about 40
degrees and a backward over forward ratio of 0.37, but the PMOS, which still set the line common
mode at vddr minus its Vsg, left it at 0.37 V at slow. A 30 um PMOS lifted it only to 0.43 V and
raised the pair capacitance to 50 fF. We now drive both devices of a side from the upstream node:
the NMOS gate directly through the route, so at DC the Moebius line makes it a diode whose Vgs
sets the common mode near half of vddr, and the PMOS gate through cap_cmim, biased from a local
mirror of the bias current. The common mode at the operating point is 0.68, 0.72 and 0.64 V at
tt, slow and fast, and settles near 0.57, 0.61 and 0.55 V once the ring oscillates.

Route of the directional drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With both gates on a 0.2 um Metal3 route the lag passed 70 degrees and the backward wave took
more gain than the forward one. A 1.5 um Metal5 route gave 0.31 to 0.34, and after the segment
was shortened to 223 um the ratio at slow rose to 0.40, because the shorter route lags less and
the cold route resistance is 16 % lower. The route is now 1.0 um wide, which gives 0.36 at slow
and 0.33 at typical (amp bench, ``direction_ratio``).

Tuning range eaten by the routes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Two-segment routes and the larger amplifier took the range: code 15 fell to 14.64 GHz at slow
while code 0 stood at 13.30 GHz at fast. The bank unit grew from 2.16 to 2.4 um square with its
switch from 9 to 11 um, so the on to off ratio and Q stay, and the segment shrank from 235 to
223 um. Code 0 at fast then read 13.15 GHz and code 15 at slow 14.84 GHz.

PMOS gates settled slowly
~~~~~~~~~~~~~~~~~~~~~~~~~
The PMOS gates follow the line's common mode through their 150 fF coupling capacitors and relax
to the local bias through their resistors. With 7.7 kOhm and a one-finger bias mirror into 216 fF
the start at slow waited about 4 ns for the common mode after vddr had settled, and every ring
bench drifted by about 20 MHz per ns. With 3 kOhm, a four-finger mirror and 54 fF the drift at
typical fell to 6 MHz per ns after 2 ns. A 1.5 kOhm resistor settled in 1 ns but its loss cut the
swing at slow from 0.78 to 0.75 V.

Bias regulator rang on its new load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The constant-gm bias was first built with a regulator whose 16 um pass device charged the 48
coupling capacitors that the first amplifier hung on vbn. The new amplifier leaves only eight
mirror gates there, and the regulator then overshot by 130 % at typical and settled in 7 ns; a
1 pF capacitor on vbn made it ring longer. The regulator is gone: a fourth core mirror feeds the
replica finger directly, at the same drain voltage as the core's own mirror. The bias bench then
gives 0.08 % of current change over 40 mV at typical and settles in 3.7 ns.

Print step
~~~~~~~~~~
A 2 ps print step took as many time points as 1 ps, because the truncation error sets the step,
and the frequency moved by 14 MHz between the two. reltol 1e-3 saved 8 % of the points and moved
the frequency by 3 MHz. Both stay at 1 ps and 1e-4.

Solver on the extracted segment
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic's extraction gives one device a finger, 316 MOS a segment. With the fingers merged
(``layout/merge_fingers.py``) a nanosecond of the ring still took 154 s against 30 s on the
schematic, because the coupling capacitors fill the matrix. KLU took it to 31 s with the same
waveforms to ten digits, so every configuration runs with ``klu``.

Ring benches drifted after the preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The DC operating point puts the line's common mode about 90 mV above its value in oscillation,
so every coupling capacitor has to recharge through its bias resistor after the preset, and the
frequency drifted by 11 MHz per ns after 3 ns. The benches now start the line at its oscillating
common mode (``benches/preset.spice``), which settled typical, code 8 within 1.2 ns. At slow the
buffer's self-biased PMOS gate still creeps for about 2 ns more, so the slow corner's ring runs
are 6.5 ns long and the others 4.5 ns.

Bias current low at slow
~~~~~~~~~~~~~~~~~~~~~~~~
The constant-gm reference gave 26.7 uA at slow against 32.6 uA at typical, with rppd in the core.
rsil's positive temperature coefficient lowers the resistor at cold: 36.5 uA at slow and 36.9 at
typical with the same length, and the length is now 320 um for about 33 uA at typical. The swing
at slow, code 0 rose from 0.44 to 0.59 Vpp (ring runs of that step).

Tap buffer short of the rail with AC-coupled gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first AC-coupled buffer, with its own constant-gm reference in every buffer, reached only
1.02 V at typical and 0.88 V at slow into the mixer load. It now takes vbn from rtwo_bias, its
PMOS is 3.5 times the NMOS width and its coupling capacitors are 216 fF, which gives 1.09 V at
typical (buf bench) and eight good taps in the ring at typical. Its line-side capacitance grew
from 23 to 31 fF, and the resistor from the output to the PMOS gate loads the line with its
Miller-multiplied conductance, so the ring's swing at slow fell. This stays open with the slow
start-up rows.

Supply power over the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~
With every dummy buffer driving a copy of the mixer input, supply power was 30.7 mW at typical.
Every tap spacing spans one tap segment and one dummy segment, so the dummies need not match the
taps' load for the spacings to stay equal. They now drive nothing, and the power is 28.5 mW.

Bank growth for range, taken back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A bank unit of 2.63 um square with a 13.2 um switch widened the range enough for the extracted
segment, but its loss at code 0 cut the swing at slow to 0.49 Vpp and the forward growth at
slow to 2.05 nepers per ns. The bank is back at 2.4 um with 11 um switches and the segment is
218 um long; code 15 on the extracted segment at slow is the open item.

Detector threshold
~~~~~~~~~~~~~~~~~~
The AC-coupled detector trips at 0.69, 0.73 and 0.84 Vpp at slow, typical and fast with vref at
0.075 V (detect bench). The ring at typical, code 0 settles at about 0.68 Vpp, so ready never
rose there. vref is now 0.05 V, which trips at about 0.62 Vpp at typical, 0.64 at slow and 0.73
at fast (trip bench of that step), below the row's 0.65 at typical. The window of 0.65 Vpp to
0.85 of the swing is empty until the swing at typical passes 0.77 Vpp.

On the drawn segment
--------------------

The notes of this part come from rings with the extracted segment in all eight positions, unless
they name the schematic. Single-corner runs were made with ``signoff sim signoff/rtwo.toml BENCH
--corner CORNER`` or with trial decks of the same form, not kept.

Tuning range lost to the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drawn segment adds about 11 fF on each amplifier node and 10 fF on each bank node, and 2.3 fF
from every bank unit's plate to ground through its switch wiring. With the 218 um segment code
15 fell to 14.36 GHz at slow while code 0 stayed at 13.09 GHz at fast, so the plate wiring took
range and not only centre frequency. A shorter segment alone (204 um) raised code 0 at fast to
13.57 GHz. A 2.55 um unit with a 208 um segment gave 14.68 and 13.09 GHz, and a 2.6 um unit (bit
0 2.69 um) with the same switches and a 204 um segment 14.81 and 13.12 GHz. The narrower route
of the next note then lowered code 15 at slow to 14.76 GHz, so the segment is now 201 um long,
which gave 14.89 GHz at code 15 at slow and 13.08 GHz at code 0 at fast (tune bench), and 14.95
and 13.12 GHz once the buffer's NMOS was narrowed (the sign-off run).

Directional drive weakened by the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drawn amplifier lifted G_b/G_f at typical from 0.34 (schematic) to 0.46, and to 0.50 at slow
(amp bench, 408 um route). The amplifier node also gains about 1 fF to the opposite conductor's
upstream input, and the added node capacitance shifts the balance at the operating point. A
narrower route adds lag: 0.45 at slow with 0.75 um and 0.39 with 0.6 um. The route is now 0.6 um
of Metal5, and the ratio is 0.27, 0.34 and 0.40 at fast, typical and slow.

Start-up at slow waits for the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A start-up run at slow with the bias nodes probed shows vddr up at 5 ns, vbn settled at 9 ns and
the local PMOS bias still falling at 12 ns, so the ring only starts to grow near 14 ns. The
sixteen buffers hang their coupling capacitors and bias resistors on vbn, so the line's common
mode drags vbn while it rises. Taking the buffer's NMOS gate straight from the line settled vbn
2 ns earlier but moved the buffer's capacitance by 1.7 fF/V against supply (amp bench, schematic,
typical), over the 1.5 fF/V row, so it was not kept. The soft-start resistor was halved to
21 Ohm, which brings vddr up about 2 ns sooner, and ready at slow moved from 20.6 to 19.9 ns.

Pushing read before the ring had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 40 mV supply step moves the frequency by about 15 MHz, while the ring still drifts by up to
2 MHz per ns when the settle rule is first met, and each run of a pair used to be read at its own
settling time. On the schematic at typical the pushing read in one window fell from 322 MHz/V
at 0.5 ns to about -20 MHz/V after 5 ns (``make split`` runs of that step). The pushing bench
now reads both runs of a pair in the same two windows, once each has settled to 0.4 MHz per ns,
so a common drift cancels. The drawn segment settles sooner than the schematic, in about 2.5 ns
at typical and 5 ns at slow.

Detector trip spread under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The trip over 30 samples at typical had a sigma of 0.107 Vpp (trip bench, schematic). Putting
10 mV on each gate in turn showed the comparator's load mirror worth 0.098 Vpp of it, the
rectifier, replica and input pairs about 0.025 each and the rhigh dividers 0.034. The mirror is
now 2 um by 2 um, the input pair 4 um by 1 um, the rectifier 1 um by 0.2 um (its input load of
2.6 fF per conductor is the limit on its size), the replica four rectifier fingers, and the
dividers 47 kOhm units of 2 um width. The sigma is 0.026 Vpp (0.58 to 0.69 Vpp), and the trip is
0.615, 0.625 and 0.634 Vpp at typical, slow and fast with vref 0.05 V. The slow long-channel
mirror let the input pair pull stage 1 up at release, and ready rose with vref open, so stage 1
is now clamped for about 3 ns after en rises by a delayed copy of en, recharged within 0.2 ns
when en falls so that a short en-low pulse still clears ready.

Pushing split decks
~~~~~~~~~~~~~~~~~~~
The first ``make split`` stopped at once: its copies rename rtwo_seg, so signoff no longer
supplied that cell's file and ngspice found no rtwo_amp. The split decks now include the three
leaf netlists themselves. The schematic then needed more than 10 ns at slow to settle to 0.4 MHz
per ns, so the split runs 16, 10 and 7 ns at slow, typical and fast.

Run lengths
~~~~~~~~~~~
The ring benches that start from the preset now run 4.5, 3.7 and 2.6 ns at slow, typical and
fast, from the settling times of the drawn segment (2.3, 1.5 and 0.4 ns at most in the tune
bench). The pushing runs are 6.2, 4.8 and 3.3 ns long for the tighter settling (4.0, 2.6 and 1.1
ns). Each length holds the latest settling of the last clean-clone CI run, the two windows and
0.1 to 0.2 ns more. The runs are repeatable, and every figure is read from the first settled
window, so a shorter run gives the same figures, and a run that no longer settles fails its
bench. The
reverse runs are 2.5 ns, where the forward wave already leads by over 40 dB at every corner. A
phase preset taken from each sample's DC operating point less 0.105 V settled in 1.4 to 2.5 ns
and left one sample of 30 unsettled in a 4.5 ns run, so the phase bench keeps a first run that
reads the common mode, now 0.8 ns long, and its measured run is 3.7 ns (the 30 samples settle in
1.4 to 1.6 ns). The start-up run lasts 21.5 ns at slow, the 20 ns that ready may take after en
and the nanosecond after it, and 17 and 13 ns at typical and fast, where ready rises near 14.5
and 11 ns. The first lengths came from a clean-clone CI run that used 164.5 core-minutes with
longer runs, and the run after them used 134. The model bench and its planted fault added 24
runs of the ring at each of the three corners, which is why the lengths were cut to the settling
times. The clean-clone run with the model bench then used 193 core-minutes. It ran four
simulations at a time, and a simulated nanosecond cost the same CPU as with eight (about 23 s at
typical and 27 s with mismatch), so the number at a time is back to signoff's default, and the
CPU stays over the 160 core-minutes on the pending list.

Tap buffers short of the rails on the drawn segment
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the drawn segment every tap at typical settled between 0.079 and 1.050 V in the start-up run
(the tune bench, 4 ns after the preset, read 0.06 and 1.12 V), short of the 1.08 V that a good tap
needs, and supply power rose to 30.08 mW, because the drawn tap node carries 9 fF of wiring and
the ring runs faster. A 4.8 um NMOS (from 6 um) lowered the power to 28.95 mW but gave 0.16 to
1.04 V. A 24 um PMOS with a 6 um NMOS gave 0.10 to 1.05 V at 30.43 mW, and with a 5.4 um NMOS 0.14
to 1.05 V at 29.87 mW, while its larger gate cut the line swing from 0.74 to 0.70 Vpp. The buffer
keeps the 4.8 um NMOS for the power row, and main_typical stays open.

Model bench read a ring whose code stepped while running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench was first one transient per corner that stepped the code pins from 15 to 14, 13,
11, 7 and 8 and then the supply, to share one preset's settling among the eight conditions.
From code 15 to 14 the ring settled within 1 ns, but every step that sets one bit and clears
another sent the frequency up toward code 15's before it came down, and a step through bit 3
took the swing from 0.82 to 0.35 Vpp at typical. The switch that turns on crosses a high-loss
state while its gate charges through its rhigh gate resistor, and the one that turns off takes
its capacitors away at once. Those conditions needed up to 6 ns to settle, so a stepped run
cost more than separate ones. The bench now makes each condition a run of its own from the
preset, 4.5, 3.7 and 2.6 ns long at slow, typical and fast, which holds the preset's settling
(up to 2.3, 1.5 and 0.4 ns over the eight runs) and the two windows. The runs are split over two
decks that ngspice runs side by side, so that the slow corner's eight runs, the longest single
job of the sign-off and of its planted fault, take about 6 minutes instead of 12. The same behaviour of a code
change while running is recorded with ``make code-change`` (doc/records.rst).

Third revision
--------------

The notes of this part come from rings with the extracted segment, one-segment decks of the
benches named, or trial decks of the same form, not kept, unless they name the schematic.

Model bench was the costliest job of CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench ran eight ring transients at each corner, and its planted fault ran them again,
63 of the 200 core-minutes of the clean-clone CI run of 59a4060. The bank's steps now come from
the ring's small-signal resonance at its operating point at codes 15, 14, 13, 11 and 7 (one .ac
deck, about 30 s), and three transients remain: code 15 for C_fixed, and code 8 at vdd and
20 mV above for the check and k_push. The oscillating ring carries about 5 % more capacitance
than the small-signal one, nearly all of it in the amplifiers and buffers, so C_fixed is taken
from the transient and not from the resonance. At tt the bench then took 4.9 core-minutes
against about 11, with the model's code 8 0.29 % from the transistors' (0.17 % before) and its
code 0 0.6 % above the tune bench's.

Bank quality against its on/off ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The budget asks for a unit Q of 20 at code 0 with an on/off ratio of 3, at slow and at ss, 85 C.
For a switch of on resistance R_on and plate capacitance C_p per width, Q (ratio - 1) is close
to 1 / (omega R_on C_p) whatever the width. At slow sg13_lv_nmos gives R_on W of about
726 Ohm um and C_p of about 0.43 fF/um, which caps the product near 36 on the schematic against
the 40 needed, and the drawn plate wiring (2.4 to 2.65 fF per unit to vss) lowers it to about 25.
A plate level of 1.1 V instead of 0.4 V cuts the switch's plate capacitance by only 7 %. The
switches were widened from 11 to 12.6 um a unit, which raised the drawn bank's Q at code 0 from
15.7 to 18.6 at slow and from 13.2 to 15.6 at ss, 85 C (bank bench), and lowered its ratio to
2.46. Both budgets cannot be met together with this switch, and the ratio sets the range, so
the Q budget stays unmet.

Drawn segment's gain rests on parasitics that are not extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The amp bench at tt gave 3.6 nepers per ns of forward growth at code 0 on the extracted segment
and 1.7 on the schematic, with the same pair conductance (4.47 and 4.44 mS). Magic writes
``pre_layout=0`` on every extracted MOS. In the kit's parameter file that shortens the overlap
length (lov) by 9 nm and the charge length (dlq) by 20 nm for the NMOS and 30 nm for the PMOS,
on the assumption that the extraction adds the gate contact parasitics back, while Magic adds
about 1 fF for a 24 um device. With the same sizes the extracted segment then shows less loss at
the upstream input (2.57 against 3.30 mS per conductor at 14 GHz) and in the tap buffer (1.09
against 1.45 mS). With ``pre_layout=0`` deleted from the extracted netlist the ring's pole grows
at 1.51 nepers per ns, and its small-signal frequency falls from 12.96 to 12.06 GHz at code 0
and from 15.65 to 14.11 GHz at code 15 at tt (one-off amp bench runs). The rows are judged on
the netlist that the sign-off extracts, so its tuning and growth margins are optimistic by
about that much. This stands on the pending list as a tool row. With the unpowered dummies and
the 2.52 um mirror the same check reads 4.11 against 6.54 nepers per ns, 12.20 against 13.12 GHz
at code 0 and 14.09 against 15.58 GHz at code 15 (one-off amp bench runs), so with the kit's
full gate charge the small-signal frequency at code 15 already lies below the 14.7 GHz of the
row at tt. With the tap buffer of 4dbc72f it reads 4.11 against 6.52 nepers per ns, 12.18
against 13.09 GHz and 14.05 against 15.54 GHz. With the rppd reference and the 2.75 um bank
units of 159b5d8 it reads 3.74 against 5.88 nepers per ns, 12.11 against 12.96 GHz and 14.17
against 15.64 GHz (one-off amp bench run on d2ade26 against its clean-clone CI run).

Amplitude through the PMOS in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Replacing the local mirror's NMOS by an ideal reference current moved the swing's slope against
supply only from 1.37 to 1.24 V/V at tt, so the bias current is not the path. Most of the supply
dependence is the pair PMOS in triode at the top of the swing, whose drop follows vddr. A pair
PMOS of 36 um, an NMOS of 32 um, or coupling capacitors of 6 or 14 um left the slope at 1.2 to
1.46 V/V. With the PMOS as a plain current source (its gate on the bias only) the ring died at
0.85 mA a side. A gate bias of (1 + k) vddr on an ideal source gave 28 MHz/V of pushing at
0.82 V/V for k = 0.3 and -308 MHz/V at 0.35 V/V for k = 0.6, so the pushing follows the pair
PMOS's gate-source voltage. A supply sense was then added to the local bias: a PMOS (8 um)
whose gate took the line's common mode through two 47 kOhm rhigh resistors from the upstream
inputs and whose source sat on vddr through an rppd of about 5.7 kOhm, taking current out of
the vbp diode as vddr rose, with a 14.5:1 mirror. On the extracted segment it gave 253, 184 and
91 MHz/V at tt, slow and fast with the second revision's buffers, and 443 MHz/V at slow with
the reworked buffers, whose lower loss raises the swing. Under mismatch it failed: in the phase
bench at tt, 4 of 30 samples lost their oscillation (the swing at code 15 fell from 0.65 to
0.2 Vpp within 3 ns), because the pair current becomes the difference of two similar currents,
and 16 more still drifted by 2.1 to 2.6 MHz between the last two windows of the 3.7 ns run. The
sense was taken back, and the amplifier is the second revision's with its local mirror's NMOS
at 1.88 um (four fingers of 0.47 um) for the power row. A sense with an rhigh source resistor
had already stopped the ring at fast, where the sense took 95 of 103 uA, because rhigh is 25 %
low at bcs and falls with temperature. A longer MB1 (0.26 um) gave more current, not less,
through the reverse short-channel effect.

Start-up at slow waits for the local PMOS bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A start-up run at slow of the second revision, with vbn held at its final value by an ideal
source from 5 ns, still started to grow only near 14 ns, and with every segment's vbp also held
the ring grew from about 6 ns and ready rose at 12.5 ns (diagnostic runs, not product
netlists). The pair PMOS gate relaxes to vbp through its rhigh (4.9 kOhm at slow, not the
3 kOhm of typical) and the 150 fF coupling capacitor, while the rising line common mode drags
the gate up through that capacitor, so the amplifier current comes up with a time constant of
about 1.6 ns after vddr. Doubling the local mirror and removing its 54 fF capacitor settled vbp
about 2 ns sooner but left the gate lag. ready at slow is 18.7 ns with this revision (one
start-up run), against the 17 ns of the budget.

Tap buffer with less line-side capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The buffer stays one inverter a conductor with AC-coupled gates. A second stage could not help
at 15 GHz: with these devices an inverter driving one copy of itself takes 28 ps against a
33 ps half-period, four copies 73 ps, and its small-signal gain at 15 GHz is about 0.4 at slow
(one-buffer decks). Every two-stage variant left the tap near one rail or needed a first stage
as large as the old buffer. The coupling capacitors are now 96 fF (8 um square), the NMOS
7.2 um and the PMOS 16 um, and the PMOS gate takes 0.65 of a local replica (an NMOS of 0.3 um
on vbn into a PMOS diode) and 0.35 of the output average, so the PMOS idles at the replica's
density and the tap stays centred. The NMOS gate costs less line capacitance per mA than the
PMOS, so the NMOS is the larger share. The line-side capacitance fell from 32.6 to 27.3 fF at tt
(amp bench), and at tt every tap reaches 2 and 95 % of vdd at codes 0 and 15 (tune bench). The
buffers drew 30.24 mW with the amplifier of that step, because the crowbar current follows the
NMOS width at vbn's density. A drain bar that started 0.11 um past the last drain strip cut the drains off
the tap pin in LVS, the contact Metal1 of the 0.22 to 0.3 um replica fingers overhung the
active area in DRC, and the resistor blocks of Rn and Rp2 were too close in one column. A
15-seed Monte Carlo of one buffer gave a delay sigma of about 0.13 ps against 0.08 ps for the
old buffer, and the phase bench at tt gave a worst spacing of 1.93 degrees mean and 0.65 sigma
over 30 samples (mean + 3 sigma 3.9 against 4).

Supply power over the limit with the new buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the reworked buffers the power bench gave 30.40 mW at tt against 30. ``make power-split``
put the amplifiers at 19.3 mW, the tap buffers at 6.4, the dummies at 3.9 and the rest at 0.8.
The local mirror's NMOS went from 2 to 1.88 um (four fingers of 0.47 um, as the generator
draws them), which lowers the amplifiers' current by 6 %, and the power bench then gave
29.71 mW. ready at slow moved to 20.01 ns and the slow taps fell a few mV short of 0.9 vdd.

Settling of this revision
~~~~~~~~~~~~~~~~~~~~~~~~~
With the reworked buffer the ring at fast crept for about 2 ns after the preset (4.7 to 5.7 MHz
between the last two windows of a 2.6 ns tune run): the buffers' gate-bias settling current
through Rn moves vbn, and this buffer's capacitance moves 26 to 29 fF per volt of vbn against 14
for the old one. The tune runs are now 4.5, 4.3 and 3.6 ns at slow, typical and fast, and the
pushing runs 6.0 ns at slow and 7.0 ns at typical and fast, where the frequency creeps longer.
With the second revision's amplifier and preset back in, the clean-clone CI run of 8ac63c9 still
found the fast tune and model runs 2.14 MHz apart in their last two windows at 3.6 ns (code 15
settled near 1.8 ns), so the fast runs became 4.4 ns. With the unpowered dummies of the note
below, the ring at typical and fast settles within 1.0 ns and at slow within 2.4 ns of the
preset, so those runs are now 3.5 and 4.6 ns, and the preset follows the common mode of that
ring, 0.564 V from 1.2 V up and 0.2 V per volt below (tune runs at the three corners).

Detector trip spread against its input load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The budget asks for a trip sigma of 0.012 Vpp with at most 3 fF on each conductor. Each
rectifier takes the line through a 40 fF cap_cmim, so its gate sees about 0.94 of the swing,
and a gate of 3 fF is about 0.2 um2 of channel, whose threshold sigma is about 9 mV. The two
rectifiers' offsets then give about 0.013 Vpp of trip sigma alone, before the replica and the
comparator. A larger rectifier behind a smaller coupling capacitor loses more in the divider
than it gains in matching. The detector is unchanged in this revision. The trip moves by about
3 Vpp per volt of vref at tt (0.615, 0.642 and 0.675 Vpp at 0.05, 0.06 and 0.07 V, trip bench).
With the ring of 0.80 Vpp at slow, code 0 (next note) vref is now 0.072 V, which trips at 0.682,
0.662 and 0.735 Vpp at tt, slow and fast (detect bench), and ready at slow still rises at
16.4 ns (start-up bench). Over 30 mismatch samples at tt the trip then runs from 0.62 to
0.78 Vpp with a sigma of 0.037 Vpp, so six samples stay below 0.65 Vpp.

Detector slower than the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A step of the line swing from 0 to 0.69 Vpp at slow, 4 ns after en, raises ready 5.9 ns later,
and 4.9 ns later for 0.85 Vpp (trip decks of the detector alone, vref 0.05 V). The hold and
replica nodes creep by about 0.02 V/ns for about 10 ns after en, so the comparator's overdrive
grows slowly and its first stage follows it. A comparator tail of four times the width cut the
delay to 4.2 ns but lowered the trip by 0.09 Vpp, a shorter bias resistor (32 um) cut it to
5.2 ns, and smaller hold and replica capacitors (4 um square) to 5.6 ns (same decks, not
product netlists). The ring grows from noise to its full swing in about 2 ns, so ready rises
after the swing has settled and detect_trip_fraction reads about 1.0 at every corner. The
row needs a peak detector that settles within about 1 ns, which this detector is not.

Dummy buffers unpowered
~~~~~~~~~~~~~~~~~~~~~~~
The dummies of the odd segments were tap buffers with open outputs. They drew 3.96 mW at tt
(``make power-split``), and with no load their inverters loaded the line harder than a tap
does. Driven with 0.8 Vpp at 14 GHz at tt, one buffer presented 36 fF against 29 fF for a tap
with its mixer load (one-buffer decks), and in the loss bench at slow 1.91 mS a conductor
against 1.08 mS. The buffers now have their own supply pin, vbuf, drawn as a Metal3 strap over
the buffer block on each side and joined on Metal2 below it. The tap segments take vbuf from
vddr. The dummies have vbuf and both outputs on vss, so only the coupling capacitors and the
unpowered gates load the line (21 fF and 0.3 mS at tt in the one-buffer deck, 0.10 mS at slow
in the loss bench), and no node of the dummy floats. With the outputs open, code 15 at slow
still drifted by 2.35 MHz between the last two windows of a 4.5 ns tune run, and by 1.88 MHz
with them on vss (a 2.26 um mirror in both runs).

The first drawing of vbuf had a Metal3 strap on each side and the port label on one, and LVS
found the other buffer's PMOS sources and well on a net of their own, because nothing joined
the two straps. They are now joined on Metal2 in the gap between the bank and the buffers.
The first schematic width of the mirror, 2.5 um, was drawn as four fingers of 0.63 um by the
generator's grid, so both now read 2.52 um.

The supply power fell from 29.71 to 25.79 mW at tt, and the local mirror's NMOS went from 1.88
to 2.52 um (four fingers of 0.63 um), which raised the amplifiers' current by about 11 % and
gave 28.37 mW (power bench). The lighter dummies raised the frequency by about 0.7 %, so the
segment is 204 um long and the routes 408 um, which keeps code 0 at fast at 13.21 GHz and
code 15 at slow at 14.80 GHz. The swing at codes 0 and 15 is now 0.88 and 0.94 Vpp at tt,
0.82 and 0.90 at slow and 0.90 and 0.95 at fast (tune runs), the taps are good at every
corner, ready at slow rises at 16.4 ns, and forward growth at code 0 is 5.64 Np/ns at slow and
1.67 at ss, 85 C (amp bench). Pushing rose with the swing, to 844, 857 and 699 MHz/V at tt,
slow and fast (pushing bench), because the peaks now come within 0.10 to 0.21 V of the rails
and the swing follows the supply by 1.0 to 1.6 V/V. With the mirror at 2.0 and 2.26 um the
slow corner read 775 and 819 MHz/V (the last window of each run, one run unsettled), so the
lighter dummies carry most of that rise and the amplifiers' current little of it.

Loss of a segment at code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~
Loss per conductor at 14 GHz and code 0, in mS, from the loss bench on the extracted segment,
against the amplifier's gain at the same point. The buffer share of the sum is the mean of a
tap and a dummy segment. The bias resistors' loss sits inside the buffer and route figures, and
the amplifier's own output inside its gain, so those three rows are not added.

.. list-table::
   :header-rows: 1

   * - Part
     - slow
     - ss, 85 C
     - tt
   * - line, one segment
     - 0.148
     - 0.197
     - 0.158
   * - stubs
     - 0.087
     - 0.116
     - 0.093
   * - bank
     - 0.850
     - 1.009
     - 0.672
   * - tap buffer
     - 1.077
     - 0.832
     - 1.073
   * - dummy buffer
     - 0.099
     - 0.127
     - 0.133
   * - route into the amplifier's upstream input
     - 2.414
     - 2.778
     - 2.630
   * - sum
     - 4.087
     - 4.580
     - 4.155
   * - buffer bias resistors (in the tap buffer)
     - 0.163
     - 0.157
     - 0.210
   * - amplifier bias resistor (in the route)
     - 0.105
     - 0.119
     - 0.128
   * - amplifier output (in its gain)
     - 1.409
     - 1.241
     - 1.547
   * - amplifier gain
     - 9.302
     - 7.334
     - 9.916
   * - gain over loss
     - 2.28
     - 1.60
     - 2.39

The route's input is the largest loss: its RC is the lag that steers the wave, and the gates at
its end are those of the whole amplifier. The buffer bias resistors' figure was read with copies
of the second revision's resistors before this table and came out at 0.52 mS at slow.

Growth at ss, 85 C
~~~~~~~~~~~~~~~~~~
The amplifiers' current follows the constant-gm reference, whose rsil resistor rises by 3100
ppm/K, so at ss, 85 C the pair current is about 23 % below that at slow (-20 C) while the loss
rises by about 12 %. A core resistor of rsil and rhigh in series (rhigh at -2300 ppm/K), with
43 % or 20 % of the resistance in rsil, gave -0.33 and -0.22 Np/ns there against -0.60, but
1.42 and 0.95 Np/ns at slow, where amp_growth_slow needs 2, and lowered the current at tt by 9
and 11 % (amp bench, second revision's dummies). The corners pull the resistor's coefficient
both ways, so the reference keeps rsil. With the unpowered dummies and the 2.52 um mirror the
growth at ss, 85 C is 1.67 Np/ns. It rose by about 2.1 Np/ns per um of the mirror's NMOS (1.13
at 2.26 um), and the power by about 3.4 mW per um, so 2 Np/ns would take about 2.68 um and
about 28.9 mW at tt, over the 28.5 mW of the power budget and within the specification's 30.
A start-up run at ss, 85 C (``signoff sim signoff/rtwo.toml startup --corner slow --at
temp=85``) grew from about 14 ns and settled at only 0.47 Vpp at code 0, with the taps swinging
0.62 V, so ready never rose in its 21.5 ns and neither the swing nor the ready budget holds
there.
The reference now uses rppd, whose current rises with temperature, and the growth at ss, 85 C
meets its row (see the note on the tuning range from -20 to 85 C).

Run lengths and the phase windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The phase bench's 30 samples took about 95 of the 215 core-minutes of a whole ``signoff run
signoff/rtwo.toml`` on this machine. Its errors come from mismatch, which does not drift, so its
post reads two half-nanosecond windows that agree within 1 MHz (the same drift rate as the tune
rule's 2 MHz over 1 ns). The bench now makes one run of 2.8 ns from the preset of
``benches/preset.spice`` instead of a 0.8 ns run that found each sample's common mode and a
3.7 ns run from it. Over 30 samples at tt the runs settled within 0.3 to 1.2 ns and gave 3.98
degrees at 3 sigma, against 3.92 with the common-mode run (phase bench, 3.0 ns runs, the
settled windows do not depend on the run's length), and the bench took 62 core-minutes. The
margin to the 4 degree limit is thin. The pushing runs at typical and fast settle within 3.9 and
1.2 ns and are 6.5 and 5.0 ns long instead of 7.0, and the start-up runs end about 2 ns after
the corner's ready time.

Tap phase spacing on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The phase row had been read on the extracted segment at code 15 alone, where it gave 3.98
degrees. The specification sets it on the schematic, and there code 8 is the worse code. With
the buffer of the second attempt the schematic gave 4.28 degrees at code 8 and 3.97 at code 15
over 30 samples at tt (phase bench, ``signoff sim signoff/schematic.toml phase``), so
signoff/schematic.toml now holds both codes on the schematic.

The spread is the tap buffers' own. Eight buffers, each driven by an ideal 14 GHz sine of
0.85 Vpp through 60 ohm into the mixer load, gave a phase sigma of 0.87 degrees a buffer over 30
mismatch samples (a one-off deck, not kept). Taking one device at a time out of the mismatch
showed the shares:

- the replica NMOS (0.3 by 0.13 um, about 20 mV of threshold sigma), 0.50 degrees
- the output PMOS, 0.53 degrees
- the output NMOS, 0.40 degrees
- the resistors and capacitors together, about 0.24 degrees

The kit draws a length error of 2 nm sigma for each device whatever its width. At 0.13 um a
PMOS 2 nm longer carries 2.2 % less current, and at 0.15 um 1.5 % (DC runs at 0.6 V of drain
and 0.9 V of gate drive), so the output PMOS's share is its length error. The NMOS at 0.13 um
moves by only 0.5 %.

The replica NMOS is now 0.36 by 0.78 um, seven times the area at about the same current (16.6
against 16.8 uA; at 0.40 um wide it drew 18.3 uA and the ring 28.50 mW at tt, at the 28.5 mW
budget), and the output PMOS is 0.14 um long and 17.2 um wide, which keeps its drive.
The one-off deck then gave 0.65 degrees a buffer. The longer PMOS adds 1.8 fF to the buffer's
line-side capacitance (buf bench at tt, 28.6 against 26.9 fF), which moved code 15 at slow from
14.80 to 14.76 GHz (tune bench, extracted segment). Supply power at tt rose from 28.37 to 28.49
mW (power bench).

Three other changes were tried in the one-off deck and not kept:

- A PMOS gate biased from the output average alone, without the replica, gave 0.62 degrees,
  but its line-side capacitance moved by 1.8 fF/V against vddr at tt and 2.4 at slow, over the
  1.5 fF/V of the buffer_supply row, and the tap reached only 0.88 V at slow.
- A 0.15 um PMOS, with the wider resistors below, gave 0.59 degrees, with 3.5 fF more
  line-side capacitance a buffer, which would take about 80 MHz off code 15 at slow.
- Resistors twice as wide took 0.03 degrees off and added 1.2 fF.

With both changes kept, the phase bench over 30 samples at tt gives 3.16 degrees at code 8 and
2.90 at code 15 on the schematic, and 3.15 at code 15 on the extracted segment.

On the extracted segment the row has since read 2.56 degrees (clean-clone CI run of 4be8a1b) and
3.25 (that of bb77601). Between those two runs only bit 0's capacitor moved, by 0.04 um, and the
merged netlists hold the same 101 devices with the same sizes and nets. Magic's extraction lists
them in another order, so the 30 seeded samples draw other offsets for each device.

Tuning range from -20 to 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The sign-off's fast corner is hot and its slow corner cold, and the specification's range is -20
to 85 C at every corner. At the other ends, code 0 read 13.436 GHz at ff, bcs, 1.26 V, -20 C and
code 15 14.643 GHz at ss, wcs, 1.14 V, 85 C (tune bench of 9b05b84, extracted segment), against
13.3 and 14.7. The rows tune_code0_cold and tune_code15_hot of signoff/rtwo.toml now hold both
ends.

Trial decks at ff, -20 C, code 0 (not kept) heated one part at a time by 105 K through the
kit's trise, or scaled its resistance:

- the directional routes' resistance times 1.37: -179 MHz
- every transistor and resistor of the four cells: -70 MHz
- the line's series resistance times 1.37: 0 MHz

The routes' Metal5 (3530 ppm/K in the kit's parasitic resistor) sets the drive's lag, and less
lag raises the frequency, so the ring runs faster when cold. With no temperature coefficient on
the routes (trial decks) code 0 at ff, -20 C read 13.337 GHz and code 15 at ss, 85 C 14.686 GHz,
but code 15 at slow fell to 14.700 GHz. At one temperature the process spread alone, code 15 at
slow against code 0 at ff, both at -20 C, needs a wider range. A kit resistor in the routes would
also bring its own corner spread (rppd +-10 %, rhigh more), which moves the lag the wrong way at
both corners, so the routes stay Metal5.

The rsil reference (3100 ppm/K) gave 49.6 uA at ff, -20 C and 23.5 uA at ss, 85 C (bias bench),
so the ring had the most current where it was fastest and the least where its gain was
smallest.

First attempt, not kept: bank units of 2.84 um with 15.2 um switches and a 192 um segment. Code
0 read 13.212 GHz at ff, -20 C and code 15 14.740 at ss, 85 C (tune bench), but the forward
growth at ss, 85 C fell from 1.67 to 1.23 Np/ns (amp bench), and a start-up run there reached
only 0.294 Vpp in 18.5 ns, against 0.478 before.

The fix:

- The reference resistor is rppd, 0.5 by 8.4 um (170 ppm/K), so the constant-gm current rises
  with temperature as mobility falls: 35.2 uA at ff, -20 C, 32.4 at tt and 31.2 at ss, 85 C
  (bias bench). Alone, on the old bank, it gave 13.365 GHz at ff, -20 C and 14.668 at ss, 85 C,
  with the swing at ss, 85 C, code 0 up from 0.459 to 0.532 Vpp (trial decks), and 2.46 Np/ns of
  growth there (amp bench).
- The bank's units are 2.75 um square (bit 0 2.83 um) with 14.4 um switches (bit 0 15.2 um), so
  the unit's Q holds as the plate grows; the units were 2.57 um with 12.6 um switches.
- The segment is 195 um long (routes 390 um), which places the wider range.

The clean-clone CI run of 4be8a1b (extracted segment) reads code 0 at 13.255 GHz at ff, -20 C
and 13.110 at fast, and code 15 at 14.780 GHz at ss, 85 C and 14.839 at slow. At tt the range
is 12.611 to 15.219 GHz, and the step from code 7 to 8 is 179, 183 and 173 MHz at tt, slow and
fast. The growth at ss, 85 C is 2.12 Np/ns, 4.46 at slow; ready rises at 12.5, 17.9 and 9.4 ns,
with 0.856, 0.765 and 0.893 Vpp at the least ring node; the supply power is 28.34 mW at tt.
The model's largest step is 229 MHz at slow, against 203 before. Pushing is in the recorded
attempts below.

Two failures met on the way:

- The unit pitch is 4.2 um and a 2.75 um capacitor's bottom plate is 3.95 um wide, so a larger
  bit 0 narrows the gap to bit 1's plate. At 2.85 um the gap fell under the 0.21 um of M5.b.
  At 2.83 um it was 0.21 um, under the 0.24 um that M5.e asks beside lines wider than 0.39 um,
  which the kit's deck does not report between two wide lines. Bit 0 is now 2.83 um, about 1.4 %
  less capacitance than at 2.85, and its capacitor sits 0.04 um toward the centre line, so every
  gap between plates is 0.25 um (``make wide-space``).
- In the first clean-clone run of this change (159b5d8) ready at slow rose at about 17.9 ns,
  inside the last nanosecond of the 18.5 ns start-up run, so the post found too few cycles after
  it, and the pushing pair at slow still drifted by 0.54 MHz between its last two windows at 6
  ns, against 0.4. The lower current at cold starts the ring later and settles it more slowly.
  The start-up run at slow is now 21 ns long and the pushing runs there 7.5 ns
  (benches/startup.sp, benches/pushing.sp); the pushing pair then settles at 5 ns.

Bias spread under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~
The amplifiers' current follows vbn, and vbn is the gate of the bias core's replica diode MN1.
Over 400 draws of the bias alone with the kit's mismatch sections, vbn spread 42.3 mV rms at
typical (biastail bench on the design of 5891274, schematic bias). At the two lowest draws, 4.1
and 3.8 sigma low, the whole circuit on the extracted segment never raised ready in 14 ns,
reached 0.58 Vpp at its least ring node and toggled no tap. The rows ready_time_bias_tail,
ready_swing_bias_tail and main_bias_tail hold this at typical and slow, and stand pending.

Cause: MN1 is one 0.5 by 0.13 um finger, and the constant-gm loop moves vbn by about twice a
threshold shift of MN1, so MN1 alone gives 32 mV rms. The core amplifier pair gives 14, MN2 12 and
MP1 with MP2 11 (trial draws with one group of devices in mismatch at a time, not kept).

First attempt, not kept (commits b762e91 and 3bd17bf): the core at eight times the current at
the same densities (MN1 eight replica fingers, MN2 32, MP1 and MP2 32 core fingers, RS eight in
parallel), a core amplifier pair and loads four times wider, its tail three quarters from four
core fingers and a quarter from an rhigh, and a 6 um start-up pull-down.

- The bias alone: vbn 14.6 mV rms at typical and 14.8 at slow over 400 draws, nominal vbn within
  2 mV of before, and every bias row met (0.06, 0.34 and 0.08 % over 40 mV).
- The two lowest draws, 2.5 sigma low: ready at 13.6 and 14.1 ns at typical with 0.83 Vpp and
  eight taps; at slow at 19.75 ns and not within the 21 ns run, the ring reaching its swing near
  15.5 ns and the detector's 4 to 5 ns delay following.
- Supply power 29.15 mW at typical; ready at 13.6, 19.0 and 10.0 ns at tt, slow and fast.
- It did not land: the tune, pushing and model benches at slow still drifted by 2 to 9 MHz in
  their last two windows, so those rows gave no value, and one phase sample at typical did not
  finish in 30 minutes (clean-clone CI run of 3bd17bf).

Failures met within that attempt (trial decks and the bias bench, not kept):

- The core alone at eight times, with its 2u/1u amplifier at 21 uA: pg carries five times the
  gate capacitance, and the soft start had not settled after 40 ns at slow.
- A pair and loads four times wider with a four times larger tail from bt (pg): on a 1 us
  supply ramp at ss the core latched with pg at 0.34 V and vbn at 0.96 V. Falling pg raises the
  tail's current, which pulls oa and pg lower with both input devices in triode.
- The same pair with its tail from a resistor alone: no latch, but the replica current moved
  0.81 % over 40 mV at slow (limit 0.4). With a fixed tail current at ss, 40 mV of vddr raised
  pg by 43.6 mV and oa by 40.1 mV, and the core's offset moved by 1.4 mV; with the tail from pg
  it moved by 0.07 mV.
- With the start-up pull-down MS1 at 2 um against the larger pg, the ring reached its swing
  about 1.8 ns later at typical and ready did not rise in the 14 ns start-up run.

Recorded attempts on open rows
------------------------------

Pushing at code 8 (limit 400 MHz/V at every corner):

- First attempt, the first cut: 958, 725 and 661 MHz/V at typical, slow and fast (its sign-off
  run). The bias current and the buffers' line-side capacitance followed vddr.
- Second attempt, the second revision on the schematic: 373, 442 and 449 MHz/V (the clean-clone
  CI run of that revision). The bias, the buffers and the amplifier's current no longer follow
  the supply.
- Third attempt, this revision on the extracted segment, with both runs of a pair read in one
  settled window: 477, 272 and 573 MHz/V (the sign-off run). Before the buffer NMOS went from 6 to
  4.8 um for the power row, typical read 374 MHz/V. The schematic's split (doc/records.rst) puts
  the steady pushing at typical far lower than the drawn segment's, so the drawn parasitics
  carry most of it, and this stays open.

Pushing against amplifier-placed banks (limit 0.7 at typical): 0.87 in the first cut, 0.92 in
the second attempt and 1.22 in the third (same runs). theta2 is 152 degrees on the stubs and
153 at the amplifiers in the third, so the stubs' effect does not show at this swing.

Start-up at slow (ready_time and main_corners, both met in the third revision's second attempt
below): the first cut grew from about 13 ns to 0.62 Vpp and
never tripped the detector. In the second attempt the ring at slow settled at about 0.59 Vpp at
code 0 and the detector tripped at about 0.64 Vpp, so ready did not rise. In the third attempt
(this revision, extracted) the shorter segment, the halved soft-start resistor and the detector's
trip of 0.625 Vpp at slow give ready at 20.4 ns, against 20, with a swing of 0.63 Vpp. No tap
reaches both rails at any corner on the extracted segment (main_corners and main_typical, see the
tap buffer note above).

Detector trip window (detect_trip, detect_trip_mismatch, detect_trip_fraction): in the first
attempt the trip at typical was 0.62 Vpp against 0.65, and over 30 samples it ran from 0.41 to
0.77 Vpp. In the second attempt (this revision) the sigma fell from 0.107 to 0.026 Vpp and the
samples run from 0.58 to 0.69 Vpp, with 0.615, 0.625 and 0.634 Vpp at typical, slow and fast.
The swing at slow, code 0 is about 0.63 Vpp, so no trip of 0.65 Vpp or more can rise there, and
0.85 of the swing lies below 0.65 Vpp at every corner.

Code 15 on the extracted segment (segment_code15) missed in the first attempt at about 14.2 GHz
at slow and is met in the second (14.95 GHz, see the tuning note above).

Third revision, first attempt (clean-clone CI run of 8ac63c9, extracted segment): pushing 687,
443 and 665 MHz/V at tt, slow and fast, and 1.07 against the amplifier-placed banks at tt, with
the bank's off plates on vplate and the reworked tap buffers, whose lower loss raises the swing.
The supply sense that gave 184 to 253 MHz/V was taken back (see the note on the amplitude).
ready 14.6, 20.01 and 10.8 ns, the taps good at tt and fast and 0 at slow, growth at ss, 85 C
-0.60 Np/ns. The detector is unchanged, so its three rows stand as in the second attempt.

Third revision, second attempt (clean-clone CI run of 7238de3, extracted segment): the dummies unpowered, the mirror at 2.52 um, the segment 204 um,
vref 0.072 V. ready 11.9, 16.4 and 9.3 ns, 8 good taps at every corner, detect_trip 0.682,
0.662 and 0.735 Vpp, 28.37 mW, all met. Pushing 845, 857 and 699 MHz/V and 1.10 against the
amplifier-placed banks, higher than in the first attempt because the swing now reaches within
0.1 to 0.2 V of the rails. Growth at ss, 85 C 1.67 Np/ns (third attempt of that row, see the
note on growth). The trip over 30 samples runs from 0.622 to 0.776 Vpp and the trip fraction is
1.00 at every corner (third attempts of those rows).

Third revision after the reference and bank change of the note on the tuning range, made for the
tuning rows and not counted as an attempt on these (clean-clone CI run of 4be8a1b, extracted
segment). Growth at ss, 85 C 2.12 Np/ns, which meets its row. Pushing 768, 713 and 688 MHz/V and
1.11 against the amplifier-placed banks, against 837, 831 and 712 MHz/V and 1.13 before it
(clean-clone CI run of 4dbc72f). The detector is unchanged: the trip over 30 samples runs from
0.622 to 0.776 Vpp and the trip fraction is 0.997 to 0.999.
