Design runs
===========

These runs are longer than CI allows and are made by make targets. Each table below is the
output of the target's own report step, pasted unchanged, with the command that made it. A
failed run stays in its table with its message.

Every section but the last was made on the second revision, whose tap buffers, bank level and
amplifier mirror differ from the third. Of these targets only ``make power-split`` has been run
on the third revision so far, and the others are listed in signoff/pending until they are.

Pushing split
-------------

``make split JOBS=2`` holds one part's supply at a fixed voltage in a copy of the schematic
netlist (``rtwo.split``) and reads the pushing at code 8 from runs at vdd +/- 20 mV, both read in
the same settled windows. The variants hold nothing, the bias, the tap buffers, or both. The bias
part is the pushing lost when the bias is held, the buffer part likewise, the ring part is what
remains with both held, and the interaction closes the sum. Figures in MHz/V, schematic.

Pushing at code 8 of this revision (segment 201 um, 0.6 um route, 4.8 um buffer NMOS):

::

    | Corner | Total | Bias | Buffers | Ring | Interaction |
    |---|---|---|---|---|---|
    | tt | +58 | -7 | -27 | +93 | -1 |
    | slow | +383 | -3 | +96 | +291 | -1 |
    | fast | +5 | -13 | -44 | +60 | +2 |

On the schematic the ring holds most of the pushing and the buffers take part of it back at
typical and fast. The same revision on the extracted segment reads 477, 272 and 573 MHz/V in the
sign-off run, so the drawn parasitics, which this split cannot hold apart, carry most of the
pushing there.

Crossings of the ranges
-----------------------

``make crossings JOBS=7`` runs each block's shortest bench once at the crossings of the
specification's supply, temperature and passive ranges beyond the three sign-off corners, with
the extracted segment in the ring (``records/crossings.toml``), on the third revision with
unpowered dummies. The figures are those that the benches print, and "failed" gives a run's
own message. The target itself stopped with an error, because xargs reports the failed tune
runs, and the table was then made with ``python3 -m rtwo.crossings build/crossings``. These
corners take the typical passives unless their name says otherwise, so ss_hot is not the
wcs corner of amp_growth_slow_hot.

::

    | Corner | Bench | Figures |
    |---|---|---|
    | ss_cold | amp | direction_ratio 0.3818, growth_fwd_c0 6.587, growth_ratio 0.1722, g_pair_ms 4.856, dc_buf_ff_per_v 1.576 |
    | ss_cold | bias | i_ref_ua 40.91, i_push_pct 0.5198, t_settle_ns 6.765, overshoot_pct 0.0036 |
    | ss_cold | buf | c_in_ff 27.97, dc_dv_ff_per_v -1.212, tap_low_v 0.00396, tap_high_v 1.016, duty_pct 47.04 |
    | ss_cold | detect | trip_vpp 0.653, ready_open_v 0.00191, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_cold | leak | i_pd_ua 0.0003303 |
    | ss_cold | tune | f0_ghz 12.73, f15_ghz 15.1, step78_mhz 161.4, settle_ns 0.4 |
    | ss_hot | amp | direction_ratio 0.248, growth_fwd_c0 2.523, growth_ratio -0.5468, g_pair_ms 3.899, dc_buf_ff_per_v 0.6512 |
    | ss_hot | bias | i_ref_ua 29.15, i_push_pct 0.05564, t_settle_ns 7.934, overshoot_pct 6.359 |
    | ss_hot | buf | c_in_ff 25.24, dc_dv_ff_per_v -1.157, tap_low_v 0.04252, tap_high_v 0.9655, duty_pct 47.04 |
    | ss_hot | detect | trip_vpp 0.7452, ready_open_v 0.002033, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_hot | leak | i_pd_ua 0.02257 |
    | ss_hot | tune | f0_ghz 12.67, f15_ghz 14.97, step78_mhz 155.9, settle_ns 1.2 |
    | ff_hot_low | amp | direction_ratio 0.2546, growth_fwd_c0 4.318, growth_ratio -0.2521, g_pair_ms 4.517, dc_buf_ff_per_v 0.05367 |
    | ff_hot_low | bias | i_ref_ua 27.84, i_push_pct 0.1786, t_settle_ns 5.557, overshoot_pct 34.42 |
    | ff_hot_low | buf | c_in_ff 26.44, dc_dv_ff_per_v 0.285, tap_low_v 0.08864, tap_high_v 1.06, duty_pct 54.53 |
    | ff_hot_low | detect | trip_vpp 0.7108, ready_open_v 0.003112, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_hot_low | leak | i_pd_ua 0.3434 |
    | ff_hot_low | tune | failed: the post of bench tune exited with 1: error: frequency still drifts by 2.37 MHz in the last two windows; see build/cross |
    | ff_cold_high | amp | direction_ratio 0.4064, growth_fwd_c0 10.83, growth_ratio 0.2702, g_pair_ms 6.162, dc_buf_ff_per_v 0.1111 |
    | ff_cold_high | bias | i_ref_ua 38.91, i_push_pct 0.1474, t_settle_ns 3.539, overshoot_pct 67.68 |
    | ff_cold_high | buf | c_in_ff 28.99, dc_dv_ff_per_v 0.3575, tap_low_v 0.05328, tap_high_v 1.199, duty_pct 54.03 |
    | ff_cold_high | detect | trip_vpp 0.6428, ready_open_v 0.003577, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_cold_high | leak | i_pd_ua 0.007314 |
    | ff_cold_high | tune | f0_ghz 12.97, f15_ghz 15.48, step78_mhz 173, settle_ns 0.8 |
    | ff_passives_wcs | amp | direction_ratio 0.2715, growth_fwd_c0 4.121, growth_ratio -0.2362, g_pair_ms 4.503, dc_buf_ff_per_v 0.08806 |
    | ff_passives_wcs | bias | i_ref_ua 22.9, i_push_pct 0.1451, t_settle_ns 5.931, overshoot_pct 154.8 |
    | ff_passives_wcs | buf | c_in_ff 26.01, dc_dv_ff_per_v 0.3325, tap_low_v 0.2061, tap_high_v 1.177, duty_pct 58.53 |
    | ff_passives_wcs | detect | trip_vpp 0.6889, ready_open_v 0.003693, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_passives_wcs | leak | i_pd_ua 0.3624 |
    | ff_passives_wcs | tune | failed: the post of bench tune exited with 1: error: frequency still drifts by 2.15 MHz in the last two windows; see build/cross |
    | ss_passives_bcs | amp | direction_ratio 0.3641, growth_fwd_c0 7.289, growth_ratio 0.1658, g_pair_ms 5.03, dc_buf_ff_per_v 0.5965 |
    | ss_passives_bcs | bias | i_ref_ua 52.94, i_push_pct 3.019, t_settle_ns 9.894, overshoot_pct 0.0023 |
    | ss_passives_bcs | buf | c_in_ff 29.56, dc_dv_ff_per_v 5.51, tap_low_v 0.001102, tap_high_v 1.011, duty_pct 45.54 |
    | ss_passives_bcs | detect | trip_vpp 0.6646, ready_open_v 0.001817, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_passives_bcs | leak | i_pd_ua 0.0003303 |
    | ss_passives_bcs | tune | f0_ghz 13.19, f15_ghz 15.43, step78_mhz 152.9, settle_ns 0.3 |

Against the rows that these figures feed at the sign-off corners:

- The forward growth at code 0 is at least 2.5 nepers per ns at every crossing (2.52 at ss_hot),
  against 0.24 to 1.62 at ss_hot, ff_hot_low and ff_passives_wcs in the second revision.
- The bias current moves by 0.52 % at ss_cold and 3.0 % at ss_passives_bcs over vdd +/- 20 mV,
  against the 0.4 % of bias_supply, as before.
- The tune bench at ff_hot_low and ff_passives_wcs did not settle within its runs (4.6 and
  3.5 ns), with 2.37 and 2.15 MHz between the last two windows.
- Code 0 stays at or below 13.3 GHz and code 15 at or above 14.7 GHz wherever the tune bench
  settled, G_b/G_f stays at or below 0.41, and the buffer's capacitance against supply in the
  amp bench stays at or below 1.58 fF/V, over the 1.5 of buffer_supply at ss_cold. The buf
  bench's own figure reaches 5.5 fF/V at ss_passives_bcs.
- The detector trips between 0.64 and 0.75 Vpp, so at ff_cold_high it trips below 0.65 Vpp.
- No start-up run is part of this target. A start-up run at the slow corner at 85 C settled at
  0.47 Vpp at code 0 and ready did not rise (extracted segment, doc/design_notes.rst).

These cases stand on the pending list as ``crossings``.

Code sweep on the extracted segment
-----------------------------------

``make sweep JOBS=1`` runs every code from 0 to 15 at tt, slow and fast on the extracted segment,
one run a code from the forward preset of the ring benches and as long as they are
(``records/sweep.sp``, tstop of ``benches/preset.spice``). Each frequency is read by the benches'
settle rule, two consecutive 1 ns windows within 2 MHz. The model's table comes from the model bench
at the same corner (``rtwo.modelbench``, fitted to the extracted segment), and the error is the
model's less the transistors', over the transistors'. A step is a code's frequency less that of the
code below. A code run is ``signoff sim records/sweep.toml code --at code=0 --corner fast -j 1 --out
build/records/sweep/fast/0``, a model run ``signoff sim records/sweep.toml model --corner fast -j 1
--out build/records/sweep/fast/model``. The 51 jobs took 5519 s of CPU (1.53 core-hours), simulator
and reading together.

Summary, extracted segment:

::

    | Corner | Worst error % | Least step MHz | Largest step MHz | Latest settling ns | Failed runs |
    |---|---|---|---|---|---|
    | tt | -0.17 | 127 | 233 | 1.5 | 0 |
    | slow | -0.13 | 132 | 241 | 2.3 | 0 |
    | fast | -0.17 | 123 | 217 | 0.4 | 0 |

tt, extracted segment:

::

    | Code | Transistors GHz | Model GHz | Error % | Step MHz | Model step MHz |
    |---|---|---|---|---|---|
    | 0 | 12.673 | 12.652 | -0.17 |  |  |
    | 1 | 12.803 | 12.790 | -0.11 | +131 | +138 |
    | 2 | 12.930 | 12.925 | -0.04 | +127 | +135 |
    | 3 | 13.078 | 13.072 | -0.04 | +147 | +147 |
    | 4 | 13.227 | 13.217 | -0.08 | +149 | +145 |
    | 5 | 13.375 | 13.374 | +0.00 | +148 | +158 |
    | 6 | 13.529 | 13.529 | +0.00 | +154 | +155 |
    | 7 | 13.698 | 13.698 | +0.00 | +169 | +169 |
    | 8 | 13.879 | 13.855 | -0.17 | +181 | +157 |
    | 9 | 14.050 | 14.037 | -0.09 | +171 | +182 |
    | 10 | 14.217 | 14.216 | -0.01 | +167 | +179 |
    | 11 | 14.413 | 14.413 | +0.00 | +196 | +197 |
    | 12 | 14.622 | 14.607 | -0.10 | +209 | +195 |
    | 13 | 14.821 | 14.821 | +0.00 | +199 | +214 |
    | 14 | 15.032 | 15.032 | +0.00 | +211 | +211 |
    | 15 | 15.265 | 15.265 | +0.00 | +233 | +233 |

slow, extracted segment:

::

    | Code | Transistors GHz | Model GHz | Error % | Step MHz | Model step MHz |
    |---|---|---|---|---|---|
    | 0 | 12.293 | 12.283 | -0.08 |  |  |
    | 1 | 12.424 | 12.422 | -0.02 | +132 | +139 |
    | 2 | 12.559 | 12.557 | -0.01 | +134 | +135 |
    | 3 | 12.709 | 12.706 | -0.02 | +150 | +149 |
    | 4 | 12.858 | 12.853 | -0.04 | +149 | +147 |
    | 5 | 13.010 | 13.013 | +0.02 | +152 | +160 |
    | 6 | 13.166 | 13.168 | +0.01 | +157 | +156 |
    | 7 | 13.340 | 13.340 | +0.00 | +174 | +172 |
    | 8 | 13.524 | 13.505 | -0.13 | +184 | +165 |
    | 9 | 13.700 | 13.691 | -0.06 | +176 | +186 |
    | 10 | 13.872 | 13.872 | +0.00 | +172 | +181 |
    | 11 | 14.074 | 14.074 | +0.00 | +202 | +201 |
    | 12 | 14.287 | 14.274 | -0.09 | +214 | +201 |
    | 13 | 14.494 | 14.494 | +0.00 | +207 | +220 |
    | 14 | 14.710 | 14.710 | +0.00 | +216 | +216 |
    | 15 | 14.951 | 14.951 | +0.00 | +241 | +241 |

fast, extracted segment:

::

    | Code | Transistors GHz | Model GHz | Error % | Step MHz | Model step MHz |
    |---|---|---|---|---|---|
    | 0 | 13.121 | 13.099 | -0.17 |  |  |
    | 1 | 13.248 | 13.232 | -0.11 | +126 | +133 |
    | 2 | 13.371 | 13.364 | -0.05 | +123 | +132 |
    | 3 | 13.514 | 13.506 | -0.06 | +143 | +142 |
    | 4 | 13.657 | 13.648 | -0.06 | +143 | +143 |
    | 5 | 13.798 | 13.799 | +0.01 | +141 | +151 |
    | 6 | 13.947 | 13.949 | +0.01 | +149 | +149 |
    | 7 | 14.110 | 14.110 | +0.00 | +162 | +161 |
    | 8 | 14.285 | 14.263 | -0.15 | +175 | +153 |
    | 9 | 14.447 | 14.436 | -0.08 | +162 | +173 |
    | 10 | 14.606 | 14.607 | +0.00 | +160 | +171 |
    | 11 | 14.792 | 14.792 | +0.00 | +186 | +185 |
    | 12 | 14.994 | 14.980 | -0.09 | +202 | +188 |
    | 13 | 15.181 | 15.181 | +0.00 | +187 | +200 |
    | 14 | 15.380 | 15.380 | +0.00 | +200 | +200 |
    | 15 | 15.597 | 15.597 | +0.00 | +217 | +217 |


Earlier runs, replaced by those above:

- tt model: model tt: the command of bench model exited with 1: model bench: code 13 at vdd +0 mV,
  9.05 to 13.00 ns: frequency still drifts by 2.08 MHz in the last two windows (the bench that held
  every condition in one transient)

The frequencies are also in ``build/records/sweep/CORNER.csv`` (code, freq_hz, model_hz).

The run length of ``benches/preset.spice`` was shortened while this sweep ran, so codes 0 to 2 at
tt ran 4 ns and codes 3 to 15 ran 3.7 ns, slow 4.5 ns and fast 2.6 ns. Every figure is read from
the first settled window, which every run reached within its length, so the lengths do not change
the figures. The three model runs above were repeated after the model bench was changed to start
every condition from the preset, with the target's own job command (``python3 -m rtwo.records job
build/records/sweep/CORNER/model.log -- signoff sim records/sweep.toml model ...``), and the
report step was then run again. They give the same figures as the model rows of the sign-off run.

Start-up over noise seeds
-------------------------

``make startup-seeds JOBS=1`` starts the ring from power-down at slow (code 0, en released at 0.2
ns, the seeded noise current of ``benches/startup.sp``) on the extracted segment, once for each of
eight noise seeds. signoff refuses ``setseed`` in a deck, so a command bench (``rtwo.records
seeds``) writes the start-up deck with ``setseed N`` ahead of its transient, and the trrandom
sources draw from that seed when the transient starts. Seed 1 repeats the start-up bench as signoff
runs it. The noise response of segment 0 (a0p less a0n) 1 ns after en shows that every seed gives
its own waveform. A run is ``signoff sim records/startup.toml seeds --corner slow --at noise_seed=2
-j 1 --out build/records/startup-seeds/seed2``. The 8 jobs took 4210 s of CPU (1.17 core-hours),
simulator and reading together.

Ready is read where it rises through vdd/2 after en does. The direction (forward over backward
wave), the frequency and the least swing of the 16 amplifier nodes are read over the last nanosecond
of the 21.5 ns run, and the swing at trip is the peak-to-peak of a0p in the 0.2 ns before ready
rises. The sign-off row for the ready time is 20 ns at slow, and the direction must be at least 20
dB forward.

Slow, extracted segment:

::

    | Run | Ready ns | Forward dB | Least swing V | Swing at trip V | a0 at 1 ns mV | Status |
    |---|---|---|---|---|---|---|
    | seed 1 | 20.36 | 53.4 | 0.634 | 0.635 | +0.1725 | late |
    | seed 2 | 20.35 | 53.4 | 0.634 | 0.635 | +0.0265 | late |
    | seed 3 | 20.56 | 53.3 | 0.635 | 0.635 | -0.1392 | late |
    | seed 4 | 20.94 | 53.4 | 0.637 | 0.635 | +0.0586 | late |
    | seed 5 | 20.48 | 53.3 | 0.635 | 0.635 | +0.1295 | late |
    | seed 6 | 20.66 | 53.4 | 0.636 | 0.635 | +0.0990 | late |
    | seed 7 | 20.24 | 53.4 | 0.634 | 0.634 | -0.0948 | late |
    | seed 8 | 20.77 | 53.4 | 0.636 | 0.635 | +0.0053 | late |

Over the 8 runs read, ready rises 20.94 ns after en at the latest against 20 ns, the direction is
53.3 dB forward at the least, the least swing is 0.634 V and the swing at segment 0 when ready rises
lies between 0.634 and 0.635 V. 8 of them miss.

Start-up over mismatch at slow
------------------------------

``make startup-mismatch JOBS=1`` runs the start-up bench (``benches/startup.sp``) at slow on the
extracted segment over 10 mismatch samples. signoff draws mismatch at slow where a row asks for
samples there, so ``records/startup.toml`` holds one such row on the ready time, and each sample's
deck reads the kit's ss mismatch models (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch) with
the sample's number as its seed. signoff draws no fewer than two samples a run, so the samples are
five draws of two (``--seed N`` numbers draw N's samples from 10000 N + 1). The noise current draws
from the same seed, so each sample also has its own noise. A draw is ``signoff sim
records/startup.toml mismatch --corner slow --samples 2 --seed 0 -j 1 --out
build/records/startup-mismatch/draw0``. The 5 jobs took 5648 s of CPU (1.57 core-hours), simulator
and reading together.

The figures are read as for the noise seeds above. The swing at trip is the detector's trip
amplitude, the single-ended swing at segment 0 when ready rises.

Slow, mismatch, extracted segment:

::

    | Run | Ready ns | Forward dB | Least swing V | Swing at trip V | a0 at 1 ns mV | Status |
    |---|---|---|---|---|---|---|
    | sample 1 | 19.86 | 53.2 | 0.680 | 0.681 | +0.0531 | met |
    | sample 2 | 20.10 | 51.6 | 0.673 | 0.672 | -0.1361 | late |
    | sample 10001 | 20.94 | 48.7 | 0.646 | 0.645 | +0.0610 | late |
    | sample 10002 | 20.15 | 45.8 | 0.641 | 0.641 | -0.0683 | late |
    | sample 20001 | failed | failed | failed | failed | failed | failed |
    | sample 20002 | 20.14 | 46.4 | 0.648 | 0.649 | -0.0379 | late |
    | sample 30001 | failed | failed | failed | failed | failed | failed |
    | sample 30002 | 21.26 | 50.4 | 0.623 | 0.621 | -0.1150 | late |
    | sample 40001 | failed | failed | failed | failed | failed | failed |
    | sample 40002 | 19.81 | 48.3 | 0.687 | 0.687 | -0.0711 | met |

Over the 7 runs read, ready rises 21.26 ns after en at the latest against 20 ns, the direction is
45.8 dB forward at the least, the least swing is 0.623 V and the swing at segment 0 when ready rises
lies between 0.621 and 0.687 V. 5 of them miss.

Failed runs:

- sample 20001: mismatch slow mismatch: 1 of 2 runs failed: the post of bench mismatch exited with
  1: error:
  build/records/startup-mismatch/draw2/spec/mismatch/slow_sample_20001/startup.txt: ready
  never rises in the 21.3 ns after en; see
  build/records/startup-mismatch/draw2/spec/mismatch/slow_sample_20001/post.log
- sample 30001: mismatch slow mismatch: 1 of 2 runs failed: the post of bench mismatch exited with
  1: error:
  build/records/startup-mismatch/draw3/spec/mismatch/slow_sample_30001/startup.txt: ready
  never rises in the 21.3 ns after en; see
  build/records/startup-mismatch/draw3/spec/mismatch/slow_sample_30001/post.log
- sample 40001: mismatch slow mismatch: 1 of 2 runs failed: the post of bench mismatch exited with
  1: error:
  build/records/startup-mismatch/draw4/spec/mismatch/slow_sample_40001/startup.txt: ready
  never rises in the 21.3 ns after en; see
  build/records/startup-mismatch/draw4/spec/mismatch/slow_sample_40001/post.log

In the three samples that never become ready the ring runs forward at the end of the run. Samples
20001 and 30001 settle at 0.594 and 0.626 V on every node, below the detector's trip, and sample
40001 is still growing through 0.23 V, so its start is the slowest. A signal meant for xargs stopped
make after draw 1. Draws 2 and 3 ran on to their end, draw 4 ran as the same job with ``-j 2``, and
the report step was then run on its own.

Recovery from a backward wave
-----------------------------

``make reverse-record REVERSE_RUN=../ci-final/build/signoff/rtwo/spec/reverse`` restates the reverse
bench of the sign-off configuration from its run folder
``../ci-final/build/signoff/rtwo/spec/reverse``, the clean-clone CI run of commit 34ec7f8 beside
the repository. The ring at code 0 is preset backward with twice
the usual kick, and the direction (forward over backward wave) and frequency are read over the last
nanosecond of the 2.5 ns run. The row asks for at least 20 dB.

Extracted segment:

::

    | Corner | Forward dB | Frequency GHz | Status |
    |---|---|---|---|
    | tt | 55.2 | 12.688 | met |
    | slow | 43.1 | 12.347 | met |
    | fast | 53.2 | 13.127 | met |

Code change while running
-------------------------

``make code-change JOBS=3`` runs ``records/codechange.sp`` at the three corners on the extracted
segment (``records/codechange.toml``). The ring starts at code 15 from the forward preset and
the code steps to 0 at 4 ns, 15 at 12 ns, 7 at 20 ns and 8 at 28 ns, each through the fixture's
50 ohm with 50 ps edges, and the run ends at 36 ns. For each step ``rtwo.post codechange`` gives
the least swing of segment 0's P node in 0.1 ns windows, the time that ready spends below
vdd/2, the frequency over the last nanosecond before the next step, its drift from the
nanosecond before, and forward over backward wave over those two nanoseconds. The target has no
report step, so this table was laid out from the figures that the three runs printed into
build/codechange/CORNER.log, unchanged.

::

    | Step | Corner | Least swing (Vpp) | ready low (ns) | f at end (GHz) | Drift at end (MHz/ns) | Forward (dB) |
    |---|---|---|---|---|---|---|
    | 15 to 0 | tt | 0.265 | 0.00 | 12.695 | -8.6 | 53.6 |
    | 15 to 0 | slow | 0.131 | 0.47 | 12.417 | -114.4 | 54.7 |
    | 15 to 0 | fast | 0.384 | 0.00 | 13.122 | -1.4 | 53.2 |
    | 0 to 15 | tt | 0.316 | 0.00 | 15.232 | +8.8 | 51.9 |
    | 0 to 15 | slow | 0.120 | 0.00 | 14.912 | +5.3 | 51.3 |
    | 0 to 15 | fast | 0.464 | 0.00 | 15.569 | +10.4 | 52.1 |
    | 15 to 7 | tt | 0.297 | 0.00 | 13.714 | -7.2 | 52.9 |
    | 15 to 7 | slow | 0.174 | 0.00 | 13.408 | -29.7 | 51.4 |
    | 15 to 7 | fast | 0.456 | 0.00 | 14.111 | -1.1 | 52.9 |
    | 7 to 8 | tt | 0.144 | 0.00 | 13.858 | +4.6 | 52.7 |
    | 7 to 8 | slow | 0.075 | 0.00 | 13.510 | -1.7 | 52.5 |
    | 7 to 8 | fast | 0.420 | 0.00 | 14.265 | +7.0 | 52.8 |

The wave stays forward through every step. A step that moves the larger bits passes their
switches through a high-loss state while the gates charge through their rhigh resistors, so the
swing dips, deepest at slow (0.075 Vpp from 7 to 8), and the frequency still drifts 8 ns later,
most at slow after the step from 15 to 0 (-114 MHz/ns). ready stays high except for 0.47 ns at
slow after that step. The frequencies at the end are not settled values and are not compared with
the tuning table. The run costs about 36 ns of the ring at each corner.

Supply power of each part
-------------------------

``make power-split`` moves every MOS terminal on vddr or vbuf in the extracted segment onto a node
of its part (amplifier, each buffer, bank drivers), joined to that supply by a 0 V source inside
the segment,
and runs the power bench's condition at tt, code 8 (``rtwo.powersplit``). Each part's power is
its mean current in the settled window times the mean supply at the IP's pin. The tap buffers'
supply is their own pin vbuf, which the tap segments take from vddr and the dummy segments from
vss. Extracted segment, third revision with unpowered dummies and the tap buffer of 4dbc72f, run
made with ``make power-split``:

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Budget (mW)
   * - amplifiers, eight
     - 21.34
     - 17
   * - tap buffers, segments 0, 2, 4 and 6
     - 6.56
     - 7
   * - dummy buffers, segments 1, 3, 5 and 7
     - 0.00
     - 3
   * - bank drivers
     - 0.00
     - (in the rest)
   * - rest (bias, detector, header, level)
     - 0.59
     - 1
   * - total at the supply pin
     - 28.49
     - 28.5 (specification 30)

The amplifiers take 4.3 mW over their share of the budget, which the dummies' 3 mW, the other
parts' margins and the 0.5 mW that the shares leave of the total pay for. With the dummies powered and the 1.88 um mirror the same bench gave
18.78, 6.39, 3.96 and 0.58 mW, 29.71 mW in all.

