# ditstubring

ditstubring is an eight-phase rotary traveling-wave oscillator (RTWO) at 14 GHz on IHP SG13G2. It
is the LO source of a 28 GHz sub-harmonic receiver and gives eight phases 45 degrees apart to the
mixer. A differential line closed as a Moebius ring carries one wave that travels two laps per
period. Each of the eight segments has a maintaining amplifier on one stub and a 4-bit
switched-capacitor bank on a second stub at the middle of the segment. Moving the tuning
capacitance away from the amplifier slows the second harmonic against the fundamental, which is
the distributed-stubs technique of Shehata, Keaveney and Staszewski (IEEE JSSC 2021, section III).

Each amplifier drives its segment from the node two segments upstream, through a 0.6 um Metal5
route whose RC lags by about 40 degrees, so a forward wave sees most of the gain. The NMOS
gate takes that node directly, which makes it a diode at DC on the Moebius line and sets the
common mode near half of vddr. The PMOS gate takes it through cap_cmim and is biased from a local
mirror of a supply-independent constant-gm reference. The tap buffers take the line on
AC-coupled gates, so their line-side capacitance does not follow the supply, and their PMOS
gate is biased from a local replica, long enough that its offset does not spread the taps' phases. The bank's off plates sit on a level from rtwo_bias
(vplate) that does not follow the supply either. The buffers have their own supply pin (vbuf):
the tap segments take it from vddr, and the dummy segments leave their buffers unpowered, so
that the dummies load the line only through the buffers' input networks and draw no power.

## Block diagram

```
 vdd ──┬──────────────────────────────────────────────┐
 en ───┤ rtwo_header (hv PMOS, RC soft start, decap)   │ rtwo_detect (en-gated)
       └ rtwo_bias (constant-gm, regulated replica) ─ vbn, vplate   AC-coupled rectifier and replica
                                                       │   on the line's common mode, vref
   ┌── seg0 ── seg1 ── seg2 ── ... ── seg7 ──┐         └──► ready
   │  P ═══════════════════════════════════ P ──┐  Moebius crossing inside seg7,
   │  N ═══════════════════════════════════ N ──┘  after its bank node
   └─ each segment: amp and buffer stubs ── ¼ ── ¼ ── bank stub ── ¼ ── ¼ ──► next
        rtwo_seg = rtwo_amp + rtwo_bank + 2 × rtwo_buf + local decap (the drawn cell)
        directional input of seg k from seg k-2's amplifier node, over a Metal5 route
 code[3:0] ──► every bank       taps: buffers of seg0, 2, 4, 6 (both conductors) ──► tap0..tap7
                                dummies: buffers of seg1, 3, 5, 7, unpowered (vbuf on vss)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| en | in | 1 runs the ring, 0 powers it down; held low until vdd has settled, since en rising with the supply lets ready rise before the ring swings |
| code[3:0] | in | tuning code, 0 is the lowest frequency, a set bit removes its capacitor |
| vref | in | detector threshold from the bench, 0.072 V at every corner; open means never ready |
| ready | out | rises once the ring swing crosses the trip level, holds through short dips, low whenever en is low |
| tap0 ... tap7 | out | tapk lags tap0 by k × 45 degrees |

## Results

Every row of signoff/rtwo.toml is judged on the whole circuit with the extracted segment in all
eight positions of the ring, and the header, bias and detector from their schematics. The table
gives the `signoff run signoff/rtwo.toml` of the clean-clone `.ci/run` of commit bb77601 (SIGNOFF
OPEN with every miss on the pending list, SIGNOFF PASS for signoff/segment.toml with
segment_code15 at 15.22, 14.84 and 15.59 GHz, every planted fault caught). The row
phase_spacing_schematic is the `signoff run signoff/schematic.toml` of the same run (SIGNOFF
PASS), with the segment from its schematic. A dash is a corner
at which the row is not run. The status is the sign-off's, and "pending" rows stand in
signoff/pending with their reason and attempts.

| Row | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|
| tune_code0, f at code 0 (GHz), limit ≤ 13.3 | 12.61 | 12.17 | 13.11 | extracted | met |
| tune_code0_cold, the same at ff, bcs, 1.26 V, −20 C (GHz), ≤ 13.3 | – | – | 13.26 | extracted | met |
| tune_code15, f at code 15 (GHz), limit ≥ 14.7 | 15.22 | 14.84 | 15.59 | extracted | met |
| tune_code15_hot, the same at ss, wcs, 1.14 V, 85 C (GHz), ≥ 14.7 | – | 14.78 | – | extracted | met |
| tune_step78, f8 − f7 (MHz), limit 1 to 250 | 179 | 183 | 173 | extracted | met |
| phase_spacing, worst spacing at code 15, mean + 3σ of 30 samples (deg), limit ≤ 4 | 3.25 | – | – | extracted | met |
| phase_spacing_schematic, the same at codes 8 and 15 (deg), limit ≤ 4 | 3.14, 2.90 | – | – | schematic | met |
| pushing at code 8 (MHz/V), limit ≤ 400 | 768 | 713 | 688 | extracted | pending |
| pushing_vs_amp, limit ≤ 0.7 (stretch 0.5) | 1.11 | – | – | extracted | pending |
| ready_time, en to ready (ns), limit ≤ 20 | 12.46 | 17.93 | 9.43 | extracted | met |
| ready_swing, least node swing after ready (V), limit ≥ 0.6 | 0.856 | 0.765 | 0.893 | extracted | met |
| main_typical, good taps, limit 8 | 8 | – | – | extracted | met |
| main_corners, good taps, limit 8 | 8 | 8 | 8 | extracted | met |
| supply_power (mW), limit ≤ 30 | 28.34 | – | – | extracted | met |
| powerdown_current (µA), limit ≤ 10 | – | – | 0.36 | extracted | met |
| model_step, largest step (MHz), ≤ 250 | 217 | 228 | 201 | model | met |
| model_monotonic, smallest step (MHz), ≥ 0 | 131 | 133 | 127 | model | met |
| model_agreement, code 8 (%), ≤ 2 | 0.44 | 0.34 | 0.41 | model, extracted | met |
| reverse_recovery, forward over backward after a backward preset (dB), ≥ 20 | 54.4 | 49.3 | 54.2 | extracted | met |
| amp_gain_slow, forward pair conductance (mS), ≥ 2.2 | – | 4.28 | – | extracted | met |
| amp_direction, G_b/G_f, ≤ 0.45 | 0.36 | 0.41 | 0.29 | extracted | met |
| amp_growth_slow, forward growth at code 0 (Np/ns), ≥ 2 | – | 4.46 | – | extracted | met |
| amp_growth_slow_hot, the same at ss, 85 C (Np/ns), ≥ 2 | – | 2.12 | – | extracted | met |
| start_direction, backward over forward growth, ≤ 0.5 | 0.08 | 0.16 | −0.01 | extracted | met |
| buffer_supply, buffer C against vddr (fF/V), ≤ 1.5 | 0.19 | 0.27 | 0.29 | extracted | met |
| bias_start_soft, bias_start_ramp, bias_supply (≤ 0.4 %) | 1, 1, 0.17 % | 1, 1, 0.24 % | 1, 1, 0.15 % | schematic | met |
| detect_open_vref, detect_zero_vref, detect_en_pulse | met | met | met | schematic | met |
| detect_trip, swing at which ready rose on the detect bench's 21 mV/ns ramp (V), ≥ 0.65; a steady smaller swing also raises ready, later | 0.682 | 0.662 | 0.735 | schematic | met |
| detect_trip_mismatch, 30 samples (V), ≥ 0.65 | 0.622 to 0.776 | – | – | schematic | pending |
| detect_trip_fraction, ≤ 0.85 | 1.00 | 1.00 | 1.00 | extracted | pending |
| ready_time_bias_tail, en to ready at the two lowest-vbn seeds of 400 bias mismatch draws (ns), ≤ 20 | never in 14 ns | – | – | extracted, biastail on 5891274 | pending |
| ready_swing_bias_tail, least node swing there (V), ≥ 0.6 | 0.58 | – | – | extracted, biastail on 5891274 | pending |
| main_bias_tail, good taps there, limit 8 | 0 | – | – | extracted, biastail on 5891274 | pending |

The supply power of each part on the extracted segment at typical is in doc/records.rst
(`make power-split`). The amplifier rows are read from the amp bench, whose segment is the
extracted one. The model rows come from the model bench, which fits the behavioural model of
`rtwo/model.py` to the ring's small-signal resonances and three transients of the whole circuit
on the extracted segment at the corner being judged, and compares its code 8 with the
transistor run of code 8. At ss and 85 C, outside the sign-off corners, the ring grows at
2.12 Np/ns (amp_growth_slow_hot) but settles at only 0.50 Vpp at code 0 and ready does not rise
within the 21 ns of the run (one start-up run of the design of 4be8a1b on the extracted segment,
`signoff sim signoff/rtwo.toml startup --corner slow --at temp=85`). Under mismatch the bias's vbn spreads
42 mV rms at typical, and at the lowest draws of 400 the ring settles at 0.58 Vpp and ready never
rises (biastail rows, run of the design of 5891274 at typical; doc/design_notes.rst).

## Layout

![Drawn segment](doc/rtwo_seg.png)

The segment cell rtwo_seg is drawn by `layout/rtwo_seg.tcl` in Magic from the kit's generators,
with the P and N halves mirrored about the centre line, 15 identical bank units a side each with
its own switch, and two identical buffers. The line and stub sections stay outside the cell.
`signoff run signoff/segment.toml` checks it with the kit's KLayout DRC deck and Magic and netgen
LVS. The deck reports no space between two wide lines, so `make wide-space`, which CI runs,
measures those spaces (M1.e, M1.f, Mn.e and Mn.f) on the drawn cell, and the pending row
drc_wide_space stays open. Magic's extraction gives one device a finger;
`layout/merge_fingers.py` merges parallel fingers into one device each and keeps every
parasitic capacitor, and the sign-off simulates that
netlist (`extracted` in the configuration, which signoff checks against the schematic and against
Magic's capacitance). The merge changes the devices as well as the run time: each drawn device
becomes one device of the kit's multi-finger model, whose outer fringe capacitance is counted once
(cfrw divided by ng in the kit's parameters), where Magic's netlist gives every finger a device of
its own with that capacitance in full. Magic's per-finger netlist, simulated as it stands, runs
lower and misses 14.7 GHz at code 15: 14.10, 13.81 and 14.40 GHz at tt, slow and fast against
15.22, 14.84 and 15.59 merged (segment_code15 of the CI run above); the per-finger figures are
one-off `signoff sim` runs of the tune15 bench of signoff/segment.toml on the design of acfd44b,
with `extracted` set to build/extracted/rtwo_seg.spice. The extracted figures hold for the merged
netlist, with the pre_layout=0 that the extraction writes; the pending row extraction_pre_layout
gives the other setting. signoff/rtwo.toml and signoff/segment.toml place that netlist in all
eight segments of the ring, and signoff/schematic.toml the segment's schematic. The header, bias
and detector are simulated from their schematics.

## Cost

The clean-clone `.ci/run` of bb77601 took 2172 s on 8 cores and 235 core-minutes of user time
(`time .ci/run`), over the 160 core-minutes that a 2-core machine allows, so `ci_cpu` stands on
the pending list. Runs of the same work have differed by a fifth in user time on this shared
machine (196 core-minutes for 99de8c1, 209 for a22b8f5). The rows tune_code0_cold and
tune_code15_hot add two tune runs of about 7 core-minutes each. The phase bench's 30 samples on the extracted segment take
about 62 core-minutes, and signoff/schematic.toml adds 60 phase runs on the schematic, about 52
core-minutes (about 52 s each in a run of their own).

## Use

The project needs ngspice, xschem, Magic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and the
sign-off command `signoff`, which judges every row of the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has rows on the pending
list (`signoff/pending`).

```
make             # leaf netlists from xschem, the segment's GDS and its merged extraction
make test        # tests of the Python measurements and the model
make wide-space  # spaces between two wide lines of the drawn segment, which the kit's deck does not report
make demo        # frequency and taps at typical from the tune bench, about 4 minutes
make startup     # start-up from power-down at typical
make plots       # datasheet plots from the last sign-off run and the record sweep (needs matplotlib)
make split       # pushing split into bias, buffers and ring at the three corners (design run)
make power-split # supply power of each part on the extracted segment at typical (design run)
make crossings   # each block's shortest bench at the crossings of the ranges (design run)
make tune-crossings    # codes 0 and 15 at 1.14 and 1.26 V, -20 and 85 C at each corner (design run)
make sweep       # all 16 codes at the three corners against the model's table (record)
make startup-seeds     # start-up at slow over eight noise seeds (record)
make startup-mismatch  # start-up at slow over ten mismatch samples (record)
make reverse-record    # the reverse bench of a sign-off run restated (record)
make code-change       # the code stepped while the ring runs, at the three corners (record)
```

The design runs' and records' results are kept in doc/records.rst with the commands that made
them. doc/datasheet.rst is the datasheet.

`signoff run signoff/rtwo.toml` runs every bench at the typical, slow and fast corners, and the
phase and trip benches over 30 mismatch samples. Its biastail bench (`rtwo/biastail.py`) draws
the header and bias alone over 400 fixed mismatch seeds at typical and slow, and runs the whole
circuit's start-up in mismatch at the two seeds of lowest vbn. `signoff run signoff/segment.toml` checks the
drawn segment. `signoff run signoff/schematic.toml` holds the phase spacing on the schematic at
typical, where the specification sets it, at codes 8 and 15 over 30 mismatch samples each.
`.ci/run` installs what it uses, builds from source, runs the wide-line space check, the tests
and the three sign-off configurations, and prints the pending list.

The ring benches other than startup begin with en high, preset the line's common mode to the
value it oscillates at (`benches/preset.spice`) and the rotation with a 0.2 ns burst of 14 GHz
current into the sixteen amplifier nodes, phased as a forward wave. Both are part of the
testbench fixture, not of the IP. Every ring bench measures only from the first pair of
consecutive 1 ns windows whose frequencies agree within 2 MHz (the phase bench two half
windows within 1 MHz), prints that drift, and prints no figure unless the forward wave is 20 dB
above the backward one. The pushing bench reads its two
runs at vdd +/- 20 mV in the same two windows, once both agree within 0.4 MHz, so that the slow
drift common to both drops out of the difference.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: rtwo_amp, rtwo_bank, rtwo_buf, rtwo_header, rtwo_bias, rtwo_detect |
| netlist/ | SPICE levels: rtwo_tl (line, stub and route sections), rtwo_seg, rtwo_ring, rtwo_top |
| layout/ | the segment's Magic script, its GDS fix-up, its picture, the finger merge and the wide-line space check |
| benches/ | ngspice testbenches, the shared fixture with source impedances and mixer loads |
| rtwo/ | Python measurements of the ring benches, the behavioural model and its bench, the record tables and the plots |
| records/ | configurations of the design runs outside CI |
| tests/ | tests of the measurements, own inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, recorded design runs, plots |
