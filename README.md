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

RESULTS_TABLE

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
