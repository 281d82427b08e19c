# Block benches at the crossings

Corners: ss with res low (ss_reslow), ss at 85 C (ss_hot), ff at 1.62 V and -20 C (ff_cold), each block's bench and the whole IP on the schematic core, mismatch rows left out; and a fixed 10 uA IREF at ss and ff on the bias bench alone, because the other benches take their bias from band gap over res_high_po. Written by scripts/record_runs.py from the run folders build/crossings, build/crossings2, build/crossings_fixed (2026-12-24 02:53 UTC); each value is judged against the row of the project's configuration that bounds it, where one does.

| Figure | ff_cold | ff_fixed_iref_1.0 | ss_fixed_iref_1.0 | ss_hot | ss_reslow | Bound |
|---|---|---|---|---|---|---|
| bias.ibias_ratio | 0.1997 | 0.2013 | 0.1996 | 0.2003 | 0.1996 |  |
| bias.ibias_ua | 2.359 | 2.007 | 1.989 | 1.716 | 2.409 |  |
| bias.ibuf_ua | 2.359 | 2.007 | 1.989 | 1.716 | 2.409 |  |
| bias.idd_ua | 27.79 | 23.63 | 23.44 | 20.22 | 28.41 |  |
| bias.idet_ua | 4.712 | 4.009 | 3.978 | 3.432 | 4.818 |  |
| bias.ihold_ua | 0.9459 | 0.8037 | 0.7951 | 0.6857 | 0.9632 |  |
| bias.irearm_ua | 0.9459 | 0.8037 | 0.7951 | 0.6857 | 0.9632 |  |
| bias.iref_ua | 11.81 | 9.97 | 9.965 | 8.57 | 12.07 |  |
| bias.vref_err_mv | -4.684 | 2.771 | -5.057 | -1.153 | -3.441 |  |
| bias.vref_v | 0.8928 | 0.8017 | 0.9836 | 0.8956 | 0.894 |  |
| buffer.loop_dc_gain_db | 50.23 |  |  | 50.2 | 51.16 |  |
| buffer.loop_unity_mhz | 2.422 |  |  | 0.9743 | 2.44 |  |
| buffer.phase_margin_deg | 86.54 (met) |  |  | 81.5 (met) | 85.59 (met) | at least 60 (buffer_stability) |
| buffer.supply_ua | 10.81 |  |  | 7.983 | 10.85 |  |
| buffer.vcm_err_mv | 9.011 (met) |  |  | -1.002 (met) | 13.43 (met) | -20 to 20 (vcm_error) |
| buffer.vcm_v | 0.909 (met) |  |  | 0.899 (met) | 0.9134 (met) | 0.873 to 0.927 (vcm_level) |
| diode.cx_ff | 445.6 |  |  | 457.7 | 441.6 |  |
| diode.delay_neg_ns | 6.419 |  |  | 8.47 | 7.76 |  |
| diode.delay_pos_ns | 6.4 |  |  | 6.214 | 8.151 |  |
| diode.ebrk_asym_pct | -0.2989 (missed) |  |  | -1.199 (missed) | -1.261 (missed) | -0.1 to 0.1 (diode_breakpoint_symmetry) |
| diode.ebrk_neg_mv | -38.02 |  |  | -45.68 | -44.77 |  |
| diode.ebrk_pos_mv | 37.91 |  |  | 45.13 | 44.21 |  |
| diode.fold_drop_mv | 302.8 |  |  | 263.5 | 357.3 |  |
| diode.headroom_mv | -30.69 (missed) |  |  | -46.63 (missed) | -33.23 (missed) | at least 50 (headroom_diode) |
| diode.idd_ua | 53.36 |  |  | 38.95 | 54.53 |  |
| diode.inner_us | 192.9 (missed) |  |  | 113.2 (missed) | 171.4 (missed) | 151.2 to 157.4 (diode_inner_slope) |
| diode.offset_uv | -21.1 |  |  | -34.81 | -11.9 |  |
| diode.outer_neg_us | 1.307 (missed) |  |  | 4.703 (missed) | 3.618 (missed) | -0.77 to 0.77 (diode_outer_neg) |
| diode.outer_pos_us | 0.8364 (missed) |  |  | 4.35 (missed) | 0.4589 (met) | -0.77 to 0.77 (diode_outer_pos) |
| diode.outer_sym_pct | -0.2438 (met) |  |  | -0.3125 (met) | -1.842 (missed) | -0.5 to 0.5 (diode_outer_symmetry) |
| diode.tri_err_mv | 10.91 (missed) |  |  | 14.4 (missed) | 13.86 (missed) | at most 2 (diode_dynamic) |
| diode.tri_err_neg_mv | 10.91 |  |  | 14.4 | 13.19 |  |
| diode.tri_err_pos_mv | 10.88 |  |  | 10.56 | 13.86 |  |
| gmb.gm_b8_us | 188.9 |  |  | 110.9 | 166.1 |  |
| gmb.monotonic | 1 (met) |  |  | 1 (met) | 1 (met) | at least 1 (beta_dac_monotonic) |
| gmb.ratio_max | 1.148 (met) |  |  | 1.135 (met) | 1.138 (met) | at least 1.12 (beta_dac_high) |
| gmb.ratio_min | 0.8414 (met) |  |  | 0.8503 (missed) | 0.8491 (met) | at most 0.85 (beta_dac_low) |
| gmb.step_max_pct | 2.399 (met) |  |  | 2.283 (met) | 2.287 (met) | at most 2.5 (beta_dac_step_max) |
| gmb.step_min_pct | 1.601 (met) |  |  | 1.443 (met) | 1.462 (met) | at least 1 (beta_dac_step_min) |
| hold.rearm_delay_ns | 21.85 |  |  | 29.54 | 22.11 |  |
| hold.rearm_end_s | 2.698e-05 |  |  | 2.865e-05 | 2.698e-05 |  |
| hold.rearm_start_s | 2.502e-05 |  |  | 2.503e-05 | 2.502e-05 |  |
| hold.rearm_us | 1.954 |  |  | 3.618 | 1.963 |  |
| hold.release_s | 8.895e-06 |  |  | 1.592e-05 | 8.795e-06 |  |
| hold.release_us | 8.895 |  |  | 15.92 | 8.795 |  |
| hold.window_high_mv | 285.2 |  |  | 314 | 256.9 |  |
| hold.window_low_mv | 410.7 |  |  | 440.1 | 471 |  |
| hold.x_cap_ff | 1.007 |  |  | 1.002 | 0.9598 |  |
| hold.x_current_pa | -0 |  |  | -0 | -0 |  |
| hold.x_high | 0.2852 |  |  | 0.314 | 0.2569 |  |
| hold.x_low | -0.4107 |  |  | -0.4401 | -0.471 |  |
| params.a | -1.123 (met) |  |  | -1.123 (met) | -1.126 (met) | -1.1657 to -1.12 (params_a) |
| params.alpha | 9 (met) |  |  | 9 (met) | 8.999 (met) | 8.82 to 9.18 (params_alpha) |
| params.alpha_10mhz | 9.005 |  |  | 9.013 | 9.013 |  |
| params.b | -0.7313 (missed) |  |  | -0.7376 (missed) | -0.7294 (missed) | -0.7286 to -0.7 (params_b) |
| params.beta_eff | 14.39 (met) |  |  | 14.4 (met) | 14.38 (met) | 13.714 to 14.857 (params_beta) |
| params.beta_eff_10mhz | 14.33 |  |  | 14.29 | 14.32 |  |
| params.cx_pf | 1.783 |  |  | 2.282 | 1.798 |  |
| params.cy_pf | 1.752 |  |  | 2.263 | 1.793 |  |
| params.cz_pf | 1.726 |  |  | 2.313 | 1.736 |  |
| params.delay_a_ns | 1.492 |  |  | 2.532 | 1.667 |  |
| params.delay_b_ns | 1.245 |  |  | 1.979 | 1.298 |  |
| params.delay_xy_ns | 1.499 |  |  | 2.689 | 1.696 |  |
| params.delay_zy_ns | 1.503 |  |  | 2.547 | 1.673 |  |
| params.diode_delay_neg_ns | 5.23 |  |  | 5.481 | 5.215 |  |
| params.diode_delay_pos_ns | 3.239 |  |  | 4.582 | 3.483 |  |
| params.ebrk_asym_pct | -0.1705 (missed) |  |  | -1.384 (missed) | -1.316 (missed) | -0.1 to 0.1 (params_breakpoints) |
| params.ebrk_neg_mv | -37.44 |  |  | -45.99 | -44.39 |  |
| params.ebrk_pos_mv | 37.38 |  |  | 45.35 | 43.81 |  |
| params.g0_us | 52.45 |  |  | 30.75 | 46.22 |  |
| params.inner_us | 57.87 |  |  | 34.02 | 52.22 |  |
| params.lead_z_ns | -0.009522 |  |  | -0.02163 | -0.01638 |  |
| params.loop_delay_ns | 1.756 (missed) |  |  | 2.339 (missed) | 1.822 (missed) | -0.175 to 0.35 (params_loop_delay) |
| params.loss_x_g0 | 0.01481 |  |  | -0.01506 | 0.01 |  |
| params.loss_y_g0 | 0.4311 |  |  | 0.4323 | 0.4321 |  |
| params.loss_z_g0 | 0.001563 |  |  | 0.002332 | 0.002177 |  |
| params.outer_asym_pct | -3.353 (missed) |  |  | -3.488 (missed) | -6.573 (missed) | -0.5 to 0.5 (params_outer) |
| params.outer_growth | 0.2862 |  |  | 0.2179 | 0.2696 |  |
| params.outer_neg_us | -124.7 |  |  | -71.36 | -108.9 |  |
| params.outer_pos_us | -129 |  |  | -73.89 | -116.3 |  |
| params.tau_spread_pct | 3.99 (missed) |  |  | 1.365 (met) | 4.132 (missed) | at most 3 (node_time_constants) |
| params.tau_x_ns | 34 |  |  | 74.19 | 38.9 |  |
| params.tau_y_ns | 33.41 |  |  | 73.58 | 38.79 |  |
| params.tau_z_ns | 32.67 |  |  | 74.59 | 37.31 |  |
| params.x_offset_mv | -0.01217 |  |  | -0.02067 | 0.03787 |  |
| slicer.offset_mv | 0 |  |  | 0 | 0 |  |
| slicer.threshold_0_mv | 0.04883 |  |  | 0.04883 | 0.04883 |  |
| slicer.threshold_1_mv | 0.04883 |  |  | 0.04883 | 0.04883 |  |
| xnet.xnet_ebrk_neg_mv | -37.7 |  |  | -45.7 | -44.83 |  |
| xnet.xnet_ebrk_pos_mv | 37.57 |  |  | 44.99 | 44.04 |  |
| xnet.xnet_inner_us | 57.98 |  |  | 34.01 | 52.67 |  |
| xnet.xnet_outer_err_pct | 26.94 (missed) |  |  | 40.44 (missed) | 13.51 (missed) | at most 10 (x_net_conductance) |
| xnet.xnet_outer_us | -126.7 |  |  | -71.88 | -111.8 |  |
| gm.cinn_unit_ff | 4.435 |  |  | 4.373 | 4.576 |  |
| gm.cinp_unit_ff | 4.505 |  |  | 4.466 | 4.687 |  |
| gm.compress_high_pct | 2.326 |  |  | 1.267 | 1.075 |  |
| gm.compress_low_pct | 4.25 |  |  | 2.996 | 4.08 |  |
| gm.compress_pct | 4.25 |  |  | 2.996 | 4.08 |  |
| gm.cout_unit_ff | 1.559 |  |  | 1.84 | 1.789 |  |
| gm.dc_gain_db | 66.95 |  |  | 63.49 | 64.01 |  |
| gm.delay_b_ns | 1.349 |  |  | 2.213 | 1.408 |  |
| gm.delay_ns | 1.478 |  |  | 2.489 | 1.642 |  |
| gm.delay_xy_ns | 1.156 |  |  | 2.004 | 1.27 |  |
| gm.delay_zy_ns | 1.447 |  |  | 2.439 | 1.6 |  |
| gm.excess_phase_deg | 5.32 |  |  | 8.959 | 5.91 |  |
| gm.gm_a_us | 472.6 |  |  | 277.2 | 415.9 |  |
| gm.gm_b_us | 188.9 |  |  | 110.9 | 166.1 |  |
| gm.gm_x_us | -135.1 |  |  | -79.26 | -118.9 |  |
| gm.gm_xy_us | 52.52 |  |  | 30.8 | 46.21 |  |
| gm.gm_zy_us | 210.1 |  |  | 123.2 | 184.8 |  |
| gm.gout_a_ns | 212.3 |  |  | 185.4 | 262 |  |
| gm.headroom_mv | 71.95 (met) |  |  | 61.94 (met) | 28.49 (missed) | at least 50 (headroom_gm) |
| gm.idd_bias_ua | 14.87 |  |  | 10.83 | 15.18 |  |
| gm.idd_cells_ua | 421.2 |  |  | 307.5 | 430.4 |  |
| gm.idd_unit_ua | 2.846 |  |  | 2.077 | 2.908 |  |
| gm.offset_a_uv | -1.663 |  |  | -10.63 | 45.93 |  |
| gm.offset_b_uv | -6.061 |  |  | -16.8 | 38.84 |  |
| gm.offset_loss_uv | -4.599 |  |  | -13.94 | 41.46 |  |
| gm.offset_uv | -6.061 (met) |  |  | -16.8 (met) | 45.93 (met) | -50 to 50 (gm_zero_input) |
| gm.offset_x_uv | -4.022 |  |  | -13.28 | 42.3 |  |
| gm.offset_xy_uv | -4.599 |  |  | -13.94 | 41.45 |  |
| gm.offset_zy_uv | -3.501 |  |  | -12.7 | 43.13 |  |
| gm.power_170_uw | 807.9 |  |  | 589.7 | 825.5 |  |
| gm.power_unit_uw | 4.611 |  |  | 3.365 | 4.711 |  |
| gm.power_uw | 706.5 |  |  | 515.6 | 721.9 |  |
| gm.residual_ns | 0.1301 |  |  | 0.1054 | -0.02253 |  |
| gm.tau_ns | 38.09 |  |  | 64.94 | 43.28 |  |
| gm.unit_gm_us | 7.502 |  |  | 4.4 | 6.601 |  |
| gm.units | 148 |  |  | 148 | 148 |  |
| gm.vbp_v | 0.4325 |  |  | 0.5827 | 0.4033 |  |
| gm.vcn_v | 0.8725 |  |  | 0.8397 | 0.9204 |  |
| gm.vcp_v | 0.2296 |  |  | 0.413 | 0.2049 |  |
| gm.vtn_v | 0.5774 |  |  | 0.5211 | 0.6139 |  |
| ip.bit_errors | 2 (missed) |  |  | 0 (met) | 3 (missed) | at most 0 (function) |
| ip.crossings | 302 (met) |  |  | 108 (met) | 247 (met) | at least 6 (double_scroll_crossings) |
| ip.interval_cv | 0.5606 (met) |  |  | 0.7217 (met) | 0.5329 (met) | at least 0.3 (double_scroll_cv) |
| ip.power_mw | 0.9101 (met) |  |  | 0.6668 (met) | 0.9284 (met) | at most 1.1 (power) |
| ip.startup_us | 1.062 (met) |  |  | 0.3586 (met) | 0.3066 (met) | at most 5 (startup) |
| ip.x_positive_fraction | 0.4398 |  |  | 0.7025 | 0.4838 |  |
