Design runs
===========

These runs are longer than CI allows and are made by make targets. Each table below is the
output of the target's own report step, pasted unchanged, with the command that made it. A
failed run stays in its table with its message.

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

``make crossings JOBS=2`` runs each block's shortest bench once at the crossings of the
specification's supply, temperature and passive ranges beyond the three sign-off corners, with
the extracted segment in the ring (``records/crossings.toml``). The figures are those that the
benches print, and "failed" gives a run's own message. The tune runs at 1.14 V were 5.5 ns long
then, against 5 ns now, and each settled by 2.8 ns, within either length.

::

    | Corner | Bench | Figures |
    |---|---|---|
    | ss_cold | amp | direction_ratio 0.3921, growth_fwd_c0 3.985, growth_ratio 0.005743, g_pair_ms 4.495, dc_buf_ff_per_v 0.9214 |
    | ss_cold | bias | i_ref_ua 40.91, i_push_pct 0.5193, t_settle_ns 6.56, overshoot_pct 0.2294 |
    | ss_cold | buf | c_in_ff 26.96, dc_dv_ff_per_v -0.865, tap_low_v 0, tap_high_v 0.9804, duty_pct 46.54 |
    | ss_cold | detect | trip_vpp 0.6063, ready_open_v 0.00191, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_cold | leak | i_pd_ua 0.0003304 |
    | ss_cold | tune | f0_ghz 12.7, f15_ghz 15.23, step78_mhz 176.2, settle_ns 2.3 |
    | ss_hot | amp | direction_ratio 0.2536, growth_fwd_c0 0.2435, growth_ratio -2.003, g_pair_ms 3.55, dc_buf_ff_per_v 0.08333 |
    | ss_hot | bias | i_ref_ua 29.15, i_push_pct 0.05571, t_settle_ns 8.005, overshoot_pct 6.093 |
    | ss_hot | buf | c_in_ff 25.02, dc_dv_ff_per_v 0.1125, tap_low_v 0.1086, tap_high_v 0.953, duty_pct 51.53 |
    | ss_hot | detect | trip_vpp 0.6598, ready_open_v 0.002033, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_hot | leak | i_pd_ua 0.02259 |
    | ss_hot | tune | f0_ghz 12.69, f15_ghz 15.18, step78_mhz 172.8, settle_ns 2.8 |
    | ff_hot_low | amp | direction_ratio 0.2568, growth_fwd_c0 1.619, growth_ratio -0.9653, g_pair_ms 4.07, dc_buf_ff_per_v 0.2099 |
    | ff_hot_low | bias | i_ref_ua 27.84, i_push_pct 0.1786, t_settle_ns 5.536, overshoot_pct 35.21 |
    | ff_hot_low | buf | c_in_ff 26.34, dc_dv_ff_per_v 0.0725, tap_low_v 0.1833, tap_high_v 1.08, duty_pct 59.03 |
    | ff_hot_low | detect | trip_vpp 0.6248, ready_open_v 0.003112, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_hot_low | leak | i_pd_ua 0.3435 |
    | ff_hot_low | tune | f0_ghz 12.65, f15_ghz 15.21, step78_mhz 177.5, settle_ns 1.5 |
    | ff_cold_high | amp | direction_ratio 0.4099, growth_fwd_c0 7.185, growth_ratio 0.1594, g_pair_ms 5.558, dc_buf_ff_per_v 0.2551 |
    | ff_cold_high | bias | i_ref_ua 38.91, i_push_pct 0.1474, t_settle_ns 3.514, overshoot_pct 74.94 |
    | ff_cold_high | buf | c_in_ff 28.23, dc_dv_ff_per_v -0.0775, tap_low_v 0.08761, tap_high_v 1.216, duty_pct 56.03 |
    | ff_cold_high | detect | trip_vpp 0.5914, ready_open_v 0.003577, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_cold_high | leak | i_pd_ua 0.007315 |
    | ff_cold_high | tune | failed: the post of bench tune exited with 1: error: frequency still drifts by 3.4 MHz in the last two windows; see build/crossi |
    | ff_passives_wcs | amp | direction_ratio 0.2708, growth_fwd_c0 1.565, growth_ratio -0.8972, g_pair_ms 4.031, dc_buf_ff_per_v 0.1246 |
    | ff_passives_wcs | bias | i_ref_ua 22.9, i_push_pct 0.1451, t_settle_ns 5.159, overshoot_pct 159.1 |
    | ff_passives_wcs | buf | c_in_ff 26.38, dc_dv_ff_per_v 0.13, tap_low_v 0.3424, tap_high_v 1.198, duty_pct 64.53 |
    | ff_passives_wcs | detect | trip_vpp 0.6238, ready_open_v 0.003693, vref_zero_ok 1, ready_pulse_low 1 |
    | ff_passives_wcs | leak | i_pd_ua 0.3626 |
    | ff_passives_wcs | tune | f0_ghz 12.26, f15_ghz 15, step78_mhz 188.3, settle_ns 0.7 |
    | ss_passives_bcs | amp | direction_ratio 0.383, growth_fwd_c0 4.7, growth_ratio 0.01356, g_pair_ms 4.781, dc_buf_ff_per_v 0.5647 |
    | ss_passives_bcs | bias | i_ref_ua 52.94, i_push_pct 3.015, t_settle_ns 8.986, overshoot_pct 0.0363 |
    | ss_passives_bcs | buf | c_in_ff 27.53, dc_dv_ff_per_v 2.595, tap_low_v 0, tap_high_v 0.9846, duty_pct 45.54 |
    | ss_passives_bcs | detect | trip_vpp 0.5969, ready_open_v 0.001817, vref_zero_ok 1, ready_pulse_low 1 |
    | ss_passives_bcs | leak | i_pd_ua 0.0003304 |
    | ss_passives_bcs | tune | f0_ghz 13.15, f15_ghz 15.55, step78_mhz 168.3, settle_ns 2 |

Against the rows that these figures feed at the sign-off corners:

- The forward growth at code 0 falls to 0.24 nepers per ns at ss_hot, 1.62 at ff_hot_low and
  1.57 at ff_passives_wcs, below the 2 nepers per ns that amp_growth_slow asks at slow. The ring
  still starts forward in the amp bench's pole at every crossing.
- The bias current moves by 0.52 % at ss_cold and 3.0 % at ss_passives_bcs over vdd +/- 20 mV,
  against the 0.4 % of bias_supply.
- The tune bench at ff_cold_high did not settle within its 3 ns run.
- Code 0 stays at or below 13.3 GHz and code 15 at or above 14.7 GHz wherever the tune bench
  settled, G_b/G_f stays at or below 0.41, and the buffer's capacitance against supply in the amp bench stays at or below
  0.92 fF/V. The buf bench's own figure reaches 2.6 fF/V at ss_passives_bcs.
- The detector trips between 0.59 and 0.66 Vpp, as at the sign-off corners.

These cases stand on the pending list as ``crossings``.
