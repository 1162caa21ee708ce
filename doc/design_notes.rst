Design notes
============

Each note keeps one failure met while building the first cut, with its cause and the fix taken.
Every figure is from the schematic at the typical corner. A figure cited from "the sign-off run"
comes from the committed design's ``signoff run signoff/rtwo.toml``. The others come from one-off
ngspice runs of the whole ring with the power bench's deck, made at that step of the design and
not kept, or from the amp bench where the note names it.

Tap buffer stuck near a rail
----------------------------
The first buffer was a DC-coupled inverter sized for a line common mode of 0.5 to 0.7 V. The
amplifier's PMOS set the line at 0.39 V (tt) and 0.32 V (slow), so the inverter sat near its high
rail and did not toggle. The buffer now takes the line on its PMOS gate directly and on its NMOS
gate through cap_cmim, with a rhigh from the output that biases the NMOS to carry the PMOS current.
The PMOS then idles at the amplifier's own current density, which tracks the line's common mode.

Tap buffer short of the rails
-----------------------------
With 4 um devices the taps reached 0.03 to 0.93 V in the ring, below the 90 % of supply that a
good tap needs, and no tap counted as good. A second inverter after it was tried. Its first stage
then swung rail to rail, but the second stage either lost its duty cycle or could not drive the
mixer load at 14 GHz. Doubling the single stage (PMOS 8 um, NMOS 9 um) gave -0.04 to 1.12 V and
eight good taps. Its input capacitance is 23.4 fF into the mixer load (``c_buf_ff`` of the amp bench at tt), 11.7 fF differential for the two buffers of a segment.

Unloaded dummies loaded the line unevenly
-----------------------------------------
An unloaded buffer shows about 3 fF more input capacitance than a loaded one, because its gain
and so its Miller capacitance is higher. The odd segments' buffers now drive a copy of the mixer's
LO input (``rtwo_dummy`` in ``rtwo_ring``), so every segment loads the line alike.

Frequency low after the buffer change
-------------------------------------
With 250 um segments the ring ran at 12.40, 13.52 and 14.75 GHz at codes 0, 8 and 15. The larger
buffers then moved code 8 to 13.17 GHz. The segment was shortened to 225 um, which lowers the
line's inductance by 10 % and its capacitance by a small part of the total. The sign-off run then
gave 12.91, 14.04 and 15.26 GHz at typical, and codes 0 and 15 within their limits at slow and
fast.

Steering does not turn a backward wave
--------------------------------------
The steering transconductor gives 0.15 mS of gain to a forward wave and none to a backward one
(amp bench at tt, ``g_steer_fwd_ms`` and ``g_steer_bwd_ms``).
Started from a backward preset at code 0, the ring stayed backward (forward over backward
-41 dB after 8 ns at tt in the sign-off run, -39 dB at slow, -42 dB at fast). A saturated wave
suppresses the other direction, so the steering sets the direction only while the amplitude grows
from noise. In a reduced ring with a lumped line, tripling the steering devices did not turn it
either. This is open, and the ``reverse_recovery`` row stays on the pending list.

Simulation slowed by noise breakpoints
--------------------------------------
Every ring bench first carried the start-up noise sources at zero amplitude. Each trrandom step is
a breakpoint, so a 1 ps step halved the mean time step and doubled the run time. The sources are
now placed only when a bench asks for noise, and step every 5 ps at 1.3 uA rms, the same spectral
density as before.

Probes of segment 0
-------------------
Segment 0's amplifier nodes are pins of ``rtwo_ring``, so ngspice names them one level up
(``xb.xtop.a0p``). A kick source written with the ring's own path made a new floating node, and
the ring still started from the other fifteen. Every ring bench now fails when node a0p does not
oscillate, because the frequency is read from it.

Header leakage
--------------
A low-voltage PMOS header wide enough for a 30 mV drop at slow leaks 14 to 60 uA at fast. The
header is a thick-oxide sg13_hv_pmos of 19.2 mm, which leaks about 0.3 uA.

Detector trip at the steady swing
---------------------------------
With vref at 0.09 V the detector tripped at 0.73 Vpp, and the loaded ring settled at 0.73 Vpp at
typical, so ready rose slowly and late. vref is now 0.065 V, which trips at 0.64 Vpp at typical
and 0.58 Vpp at slow. The swing itself is short of the plan and is the first item for the corners.
