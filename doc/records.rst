Design runs
===========

These runs are longer than CI allows and are made by make targets. Each table below is the
output of the target's own report step, pasted unchanged, with the command that made it. A
failed run stays in its table with its message.

The crossings, the supply power of each part and the tuning at the supply and temperature
crossings were made on the third revision (the design of 4be8a1b). Every other section was made
on the second revision, whose tap buffers, bank level and amplifier mirror differ from the third,
and those targets are listed in signoff/pending until they are made again.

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

``make crossings JOBS=6`` runs each block's shortest bench once at the crossings of the
specification's supply, temperature and passive ranges beyond the three sign-off corners, with
the extracted segment in the ring (``records/crossings.toml``), on the design of 4be8a1b (the
rppd reference and 2.75 um bank units). The figures are those that the benches print. These
corners take the typical passives unless their name says otherwise, so ss_hot is not the wcs
corner of amp_growth_slow_hot, and ff_cold_high is not the bcs corner of tune_code0_cold.

::

    | Corner | Bench | Figures |
    |---|---|---|
    | ss_cold | amp | direction_ratio 0.4062, growth_fwd_c0 5.326, growth_ratio 0.1746, g_pair_ms 4.484, dc_buf_ff_per_v 0.8526 |
    | ss_cold | bias | i_ref_ua 30.9, i_push_pct 0.2386, t_settle_ns 7.118, overshoot_pct 2.527 |
    | ss_cold | buf | c_in_ff 28.22, dc_dv_ff_per_v -1.495, tap_low_v 0.01698, tap_high_v 1.009, duty_pct 47.54 |
    | ss_cold | detect | trip_vpp 0.653, ready_open_v 0.00191, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_cold | leak | i_pd_ua 0.0003303 |
    | ss_cold | tune | f0_ghz 12.57, f15_ghz 15.12, step78_mhz 174.4, settle_ns 2 |
    | ss_hot | amp | direction_ratio 0.2724, growth_fwd_c0 2.704, growth_ratio -0.4159, g_pair_ms 4.157, dc_buf_ff_per_v 1.616 |
    | ss_hot | bias | i_ref_ua 36.81, i_push_pct 0.1879, t_settle_ns 8.589, overshoot_pct 2.475 |
    | ss_hot | buf | c_in_ff 27.91, dc_dv_ff_per_v -2.783, tap_low_v 0.02383, tap_high_v 0.9387, duty_pct 44.54 |
    | ss_hot | detect | trip_vpp 0.7452, ready_open_v 0.002033, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_hot | leak | i_pd_ua 0.02259 |
    | ss_hot | tune | f0_ghz 12.56, f15_ghz 15.06, step78_mhz 170.7, settle_ns 1.7 |
    | ff_hot_low | amp | direction_ratio 0.2853, growth_fwd_c0 4.782, growth_ratio -0.143, g_pair_ms 4.895, dc_buf_ff_per_v 0.2756 |
    | ff_hot_low | bias | i_ref_ua 34.39, i_push_pct 0.1686, t_settle_ns 5.808, overshoot_pct 19.25 |
    | ff_hot_low | buf | c_in_ff 28.96, dc_dv_ff_per_v -0.3325, tap_low_v 0.05597, tap_high_v 1.03, duty_pct 51.03 |
    | ff_hot_low | detect | trip_vpp 0.7108, ready_open_v 0.003112, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_hot_low | leak | i_pd_ua 0.3434 |
    | ff_hot_low | tune | f0_ghz 12.58, f15_ghz 15.15, step78_mhz 175.7, settle_ns 2.6 |
    | ff_cold_high | amp | direction_ratio 0.4246, growth_fwd_c0 8.482, growth_ratio 0.2599, g_pair_ms 5.535, dc_buf_ff_per_v 0.02893 |
    | ff_cold_high | bias | i_ref_ua 29.98, i_push_pct 0.1459, t_settle_ns 4.337, overshoot_pct 96.86 |
    | ff_cold_high | buf | c_in_ff 29.53, dc_dv_ff_per_v 0.2325, tap_low_v 0.08611, tap_high_v 1.193, duty_pct 55.03 |
    | ff_cold_high | detect | trip_vpp 0.6428, ready_open_v 0.003577, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_cold_high | leak | i_pd_ua 0.007314 |
    | ff_cold_high | tune | f0_ghz 12.77, f15_ghz 15.48, step78_mhz 187, settle_ns 0.4 |
    | ff_passives_wcs | amp | direction_ratio 0.3065, growth_fwd_c0 4.909, growth_ratio -0.09616, g_pair_ms 5.021, dc_buf_ff_per_v 0.09289 |
    | ff_passives_wcs | bias | i_ref_ua 29.82, i_push_pct 0.1424, t_settle_ns 4.368, overshoot_pct 106.2 |
    | ff_passives_wcs | buf | c_in_ff 28.64, dc_dv_ff_per_v 0.0275, tap_low_v 0.1333, tap_high_v 1.148, duty_pct 54.46 |
    | ff_passives_wcs | detect | trip_vpp 0.6889, ready_open_v 0.003693, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_passives_wcs | leak | i_pd_ua 0.3625 |
    | ff_passives_wcs | tune | f0_ghz 12.22, f15_ghz 14.96, step78_mhz 186.2, settle_ns 1 |
    | ss_passives_bcs | amp | direction_ratio 0.3975, growth_fwd_c0 6.201, growth_ratio 0.1819, g_pair_ms 4.677, dc_buf_ff_per_v 1.58 |
    | ss_passives_bcs | bias | i_ref_ua 36.77, i_push_pct 0.1509, t_settle_ns 7.59, overshoot_pct 2.882 |
    | ss_passives_bcs | buf | c_in_ff 28.88, dc_dv_ff_per_v -2.09, tap_low_v 0.006389, tap_high_v 1.001, duty_pct 46.32 |
    | ss_passives_bcs | detect | trip_vpp 0.6646, ready_open_v 0.001817, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_passives_bcs | leak | i_pd_ua 0.0003303 |
    | ss_passives_bcs | tune | f0_ghz 13.03, f15_ghz 15.45, step78_mhz 166.6, settle_ns 1.2 |

- Every tune run settled. Code 0 stays at or below 13.3 GHz and code 15 at or above 14.7 GHz at
  every crossing, G_b/G_f stays at or below 0.43, and the forward growth at code 0 is at least
  2.7 Np/ns.
- The bias current moves by at most 0.24 % over vdd +/- 20 mV.
- The buffer's capacitance against supply in the amp bench reaches 1.62 fF/V at ss_hot and 1.58
  at ss_passives_bcs, over the 1.5 of buffer_supply. The buf bench's own figure reaches 2.8 fF/V
  at ss_hot.
- On the detect bench's ramp of 21 mV/ns the detector trips between 0.64 and 0.75 Vpp, so at
  ff_cold_high it trips below 0.65 Vpp.
- No start-up run is part of this target. A start-up run at the slow corner at 85 C settled at
  0.50 Vpp at code 0 and ready did not rise in 21 ns (extracted segment, design of 4be8a1b).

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
20001 and 30001 settle at 0.594 and 0.626 V on every node and ready does not rise within the run,
and sample 40001 is still growing through 0.23 V, so its start is the slowest. A signal meant for xargs stopped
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
vss. Extracted segment, third revision with unpowered dummies, the tap buffer of 4dbc72f and the
rppd reference and bank of 159b5d8, run made with ``make power-split`` on 4be8a1b:

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Budget (mW)
   * - amplifiers, eight
     - 21.28
     - 17
   * - tap buffers, segments 0, 2, 4 and 6
     - 6.52
     - 7
   * - dummy buffers, segments 1, 3, 5 and 7
     - 0.00
     - 3
   * - bank drivers
     - 0.00
     - (in the rest)
   * - rest (bias, detector, header, level)
     - 0.54
     - 1
   * - total at the supply pin
     - 28.34
     - 28.5 (specification 30)

The amplifiers take 4.3 mW over their share of the budget, which the dummies' 3 mW, the other
parts' margins and the 0.5 mW that the shares leave of the total pay for. With the dummies powered and the 1.88 um mirror the same bench gave
18.78, 6.39, 3.96 and 0.58 mW, 29.71 mW in all.


Tuning at the supply and temperature crossings
----------------------------------------------

``make tune-crossings JOBS=3`` runs the tune bench at each sign-off corner's process and
passives at 1.14 and 1.26 V and at -20 and 85 C, extracted segment in the ring, on the design of
4be8a1b. The target stopped at the failed runs below before its report step, and the lines were
printed by that step's command alone; the report step now runs after a failed run too. Two runs at 1.14 V and -20 C did not settle within the bench's 4.6 ns run
for low supplies (2.03 and 2.16 MHz between the last two windows against 2 MHz) and give no
figure. Every run that settled holds code 0 at or below 13.3 GHz and code 15 at or above 14.7
GHz; the extremes are code 0 at 13.255 GHz at fast, -20 C, 1.26 V and code 15 at 14.78 GHz at
slow, 85 C, 1.14 V, the two conditions of the rows tune_code0_cold and tune_code15_hot.

::

    tune tt temp=-20.0 vdd=1.14: the post of bench tune exited with 1: error: frequency still drifts by 2.03 MHz in the last two windows; see build/tunecross/tt/spec/tune/tt_temp_-20.0_vdd_1.14/post.log
    tune tt temp=-20.0 vdd=1.26: f0_ghz=12.694, f7_ghz=13.74, f8_ghz=13.923, f15_ghz=15.354, step78_mhz=182.92
    tune tt temp=85.0 vdd=1.14: f0_ghz=12.564, f7_ghz=13.566, f8_ghz=13.739, f15_ghz=15.098, step78_mhz=172.86
    tune tt temp=85.0 vdd=1.26: f0_ghz=12.593, f7_ghz=13.618, f8_ghz=13.796, f15_ghz=15.194, step78_mhz=177.97
    tune slow temp=-20.0 vdd=1.14: f0_ghz=12.169, f7_ghz=13.214, f8_ghz=13.397, f15_ghz=14.839, step78_mhz=182.6
    tune slow temp=-20.0 vdd=1.26: f0_ghz=12.224, f7_ghz=13.296, f8_ghz=13.483, f15_ghz=14.973, step78_mhz=187.11
    tune slow temp=85.0 vdd=1.14: f0_ghz=12.16, f7_ghz=13.188, f8_ghz=13.366, f15_ghz=14.78, step78_mhz=177.64
    tune slow temp=85.0 vdd=1.26: f0_ghz=12.168, f7_ghz=13.21, f8_ghz=13.391, f15_ghz=14.841, step78_mhz=181.49
    tune fast temp=-20.0 vdd=1.14: the post of bench tune exited with 1: error: frequency still drifts by 2.16 MHz in the last two windows; see build/tunecross/fast/spec/tune/fast_temp_-20.0_vdd_1.14/post.log
    tune fast temp=-20.0 vdd=1.26: f0_ghz=13.255, f7_ghz=14.276, f8_ghz=14.455, f15_ghz=15.818, step78_mhz=179.16
    tune fast temp=85.0 vdd=1.14: f0_ghz=13.045, f7_ghz=14.02, f8_ghz=14.189, f15_ghz=15.485, step78_mhz=168.37
    tune fast temp=85.0 vdd=1.26: f0_ghz=13.11, f7_ghz=14.101, f8_ghz=14.274, f15_ghz=15.593, step78_mhz=173.1
