# ditstubring

ditstubring is an eight-phase rotary traveling-wave oscillator (RTWO) at 14 GHz on IHP SG13G2. It
is the LO source of a 28 GHz sub-harmonic receiver and gives eight phases 45 degrees apart to the
mixer. A differential line closed as a Moebius ring carries one wave that travels two laps per
period. Each of the eight segments has a maintaining amplifier on one stub and a 4-bit
switched-capacitor bank on a second stub at the middle of the segment. Moving the tuning
capacitance away from the amplifier slows the second harmonic against the fundamental, which is
the distributed-stubs technique of Shehata, Keaveney and Staszewski (IEEE JSSC 2021, section III).

## Block diagram

```
 vdd ──┬──────────────────────────────────────────────┐
 en ───┤ rtwo_header (hv PMOS, RC soft start, decap)   │ rtwo_detect (en-gated)
       └ rtwo_bias (replica) ─ vbn                     │ followers + replica + comparator
                                                       │   senses segment 0, vref from the bench
   ┌── seg0 ── seg1 ── seg2 ── ... ── seg7 ──┐         └──► ready
   │  P ═══════════════════════════════════ P ──┐  Moebius crossing inside seg7,
   │  N ═══════════════════════════════════ N ──┘  after its bank node
   └─ each segment: amp and buffer stubs ── ¼ ── ¼ ── bank stub ── ¼ ── ¼ ──► next
        rtwo_seg = rtwo_amp + rtwo_bank + 2 × rtwo_buf + local decap
        steering input of seg k from seg k-1's amplifier node, over a modelled route
 code[3:0] ──► every bank       taps: buffers of seg0, 2, 4, 6 (both conductors) ──► tap0..tap7
                                dummies: buffers of seg1, 3, 5, 7 into copies of the mixer input
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| en | in | 1 runs the ring, 0 powers it down |
| code[3:0] | in | tuning code, 0 is the lowest frequency, a set bit removes its capacitor |
| vref | in | detector threshold from the bench, 0.065 V at every corner; open means never ready |
| ready | out | high while the ring swing is above the trip level, low whenever en is low |
| tap0 ... tap7 | out | tapk lags tap0 by k × 45 degrees |

## Results

All figures are from the schematic, with estimated wire loads, because the segment is not drawn yet.
Rows of the specification come from one `signoff run signoff/rtwo.toml` (the run that CI repeats),
the design rows from `signoff sim` of the amp and detect benches. A dash is a corner at which the
row is not run, and "none" a run that gave no figure.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| tune_code0, f at code 0 (GHz) | ≤ 13.3 | 12.91 | 12.63 | 13.20 | tune | met |
| tune_code15, f at code 15 (GHz) | ≥ 14.7 | 15.26 | 15.15 | 15.37 | tune | met |
| tune_step78, f8 − f7 (MHz) | 1 to 250 | 163 | 175 | 153 | tune | met |
| phase_spacing, worst spacing error, mean + 3σ of 30 samples (deg) | ≤ 4 | 3.27 | – | – | phase | met |
| pushing at code 8 (MHz/V) | ≤ 400 | 958 | 725 | 661 | pushing | pending |
| pushing_vs_amp, stubs over amplifier-placed banks | ≤ 0.7 | 0.87 | – | – | pushing | pending |
| pushing_vs_amp_stretch | ≤ 0.5 | 0.87 | – | – | pushing | stretch, missed |
| harmonic_proxy_stretch, \|sin θ2\| ratio | ≤ 1 | 1.02 | 0.90 | 1.20 | pushing | stretch, missed |
| ready_time, en to ready (ns) | ≤ 20 | 12.06 | none | 8.11 | startup | pending |
| ready_swing, least node swing after ready (V) | ≥ 0.6 | 0.706 | none | 0.738 | startup | pending |
| main_typical, good taps | 8 | 8 | – | – | startup | met |
| main_corners, good taps | 8 | 8 | none | 8 | startup | pending |
| supply_power (mW) | ≤ 30 | 23.0 | – | – | power | met |
| powerdown_current (µA) | ≤ 10 | – | – | 0.35 | leak | met |
| model_step, model_monotonic, model_agreement | | | | | model | not built |
| reverse_recovery, forward over backward after a backward preset (dB) | ≥ 20 | −41 | −39 | −42 | reverse | pending |
| amp_gain_slow, pair negative conductance (mS) | ≥ 2.2 | – | 2.21 | – | amp | met |
| amplifier capacitance, c_amp_ff (fF) | budget 30 | 34.1 | 33.5 | – | amp | design figure |
| buffer input capacitance, c_buf_ff (fF) | | 23.4 | 22.8 | – | amp | design figure |
| detect_open_vref, ready with vref open (V) | ≤ 0.12 | 0.003 | 0.002 | 0.004 | detect | met |
| detect_zero_vref, ready low at vref 0 V | 1 | 1 | 1 | 1 | detect | met |
| detect_en_pulse, ready cleared by a 3 ns en-low pulse | 1 | 1 | 1 | 1 | detect | met |

At slow the ring grows from about 13 ns, settles at 0.62 Vpp by 17 ns and ready never rises in
the 21.5 ns run, so the start-up rows give no figure there. The detector trips at 0.64 Vpp at
tt, 0.58 Vpp at slow and 0.72 Vpp at fast with vref at 0.065 V. The steady swing at tt is 0.73 Vpp,
below the 1.0 Vpp planned for slow.

![Start-up at typical](doc/startup_tt.png)

Start-up from power-down at typical, code 0, from the startup bench of the same sign-off run
(schematic). The plot is made by `make plots` (`rtwo/plots.py`, which needs matplotlib).

The ring benches other than startup begin with en high and preset the rotation with a 0.2 ns
burst of 14 GHz current into the sixteen amplifier nodes, phased as a forward wave. The burst is
part of the testbench fixture (`benches/fixture.spice`), not of the IP. Every ring bench fits the
fundamental at the sixteen amplifier nodes and prints no figure unless the forward wave is 20 dB
above the backward one.

## Cost

One simulated nanosecond of the whole ring at typical costs about 50 s of one core (tune at tt,
598 s for four 3 ns runs, with eight runs sharing the machine). A whole `.ci/run` on a clean clone
took 1966 s on 8 cores, almost all of it in the sign-off's spec check. The slowest single runs are
the 21.5 ns start-up runs, about 16 minutes each.

## Use

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off
command `signoff`, which judges every row of the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has rows on the pending list
(`signoff/pending`).

```
make demo        # start-up from power-down at typical, prints t_ready_ns, vpp_min_v and good_taps
make test        # tests of the Python measurements
```

`make` builds the leaf netlists from xschem into `build/`. `signoff run signoff/rtwo.toml` runs
every bench at the typical, slow and fast corners, and the phase bench over 30 mismatch samples.
`.ci/run` installs what it uses, builds from source, runs the tests and the sign-off, and prints
the pending list.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: rtwo_amp, rtwo_bank, rtwo_buf, rtwo_header, rtwo_bias, rtwo_detect |
| netlist/ | SPICE levels: rtwo_tl (line, stub and route sections), rtwo_seg, rtwo_ring, rtwo_top |
| benches/ | ngspice testbenches, the shared fixture with source impedances and mixer loads |
| rtwo/ | Python measurements of the ring benches |
| tests/ | tests of the measurements, own inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
