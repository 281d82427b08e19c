# Block benches at the crossings

Corners: ss with res low (ss_reslow), ss at 85 C (ss_hot), ff at 1.62 V and -20 C (ff_cold), each block's bench and the whole IP on the drawn core's extracted netlist, mismatch rows left out; and a fixed 10 uA IREF at ss and ff on the bias bench alone, because the other benches take their bias from band gap over res_high_po. Written by scripts/record_runs.py from the run folders build/crossings, build/crossings_fixed (2026-12-24 08:06 UTC); each value is judged against the row of the project's configuration that bounds it, where one does.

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
| ip.bit_errors | 0 (met) |  |  | 0 (met) | 0 (met) | at most 0 (function) |
| ip.crossings | 205 (met) |  |  | 56 (met) | 147 (met) | at least 6 (double_scroll_crossings) |
| ip.interval_cv | 0.6072 (met) |  |  | 0.4631 (met) | 0.5539 (met) | at least 0.3 (double_scroll_cv) |
| ip.power_mw | 0.9317 (met) |  |  | 0.684 (met) | 0.9497 (met) | at most 1.1 (power) |
| ip.startup_us | 0.3186 (met) |  |  | 0.6861 (met) | 0.1946 (met) | at most 5 (startup) |
| ip.x_positive_fraction | 0.4545 |  |  | 0.5308 | 0.5198 |  |
| params.a | -1.123 (met) |  |  | -1.123 (met) | -1.126 (met) | -1.1657 to -1.12 (params_a) |
| params.alpha | 9 (met) |  |  | 9 (met) | 8.999 (met) | 8.82 to 9.18 (params_alpha) |
| params.alpha_10mhz | 9.18 |  |  | 9.412 | 9.187 |  |
| params.b | -0.7313 (missed) |  |  | -0.7373 (missed) | -0.7294 (missed) | -0.7286 to -0.7 (params_b) |
| params.beta_eff | 14.39 (met) |  |  | 14.4 (met) | 14.38 (met) | 13.714 to 14.857 (params_beta) |
| params.beta_eff_10mhz | 14.71 |  |  | 15.25 | 14.68 |  |
| params.cx_pf | 3.676 |  |  | 4.456 | 3.699 |  |
| params.cy_pf | 3.452 |  |  | 4.375 | 3.531 |  |
| params.cz_pf | 3.4 |  |  | 4.414 | 3.41 |  |
| params.delay_a_ns | 3.39 |  |  | 5.279 | 3.532 |  |
| params.delay_b_ns | 3.062 |  |  | 4.422 | 2.941 |  |
| params.delay_xy_ns | 3.726 |  |  | 5.799 | 3.865 |  |
| params.delay_zy_ns | 3.599 |  |  | 5.593 | 3.709 |  |
| params.diode_delay_neg_ns | 5.595 |  |  | 4.793 | 3.832 |  |
| params.diode_delay_pos_ns | 4.947 |  |  | 6.932 | 4.938 |  |
| params.ebrk_asym_pct | 0.05984 (met) |  |  | -1.034 (missed) | -1.089 (missed) | -0.1 to 0.1 (params_breakpoints) |
| params.ebrk_neg_mv | -37.37 |  |  | -45.88 | -44.29 |  |
| params.ebrk_pos_mv | 37.39 |  |  | 45.41 | 43.81 |  |
| params.g0_us | 52.46 |  |  | 30.76 | 46.23 |  |
| params.inner_us | 57.93 |  |  | 34.1 | 52.31 |  |
| params.lead_z_ns | 0.07696 |  |  | 0.0785 | 0.0713 |  |
| params.loop_delay_ns | 4.614 (missed) |  |  | 5.667 (missed) | 4.284 (missed) | -0.175 to 0.35 (params_loop_delay) |
| params.loss_x_g0 | 0.01422 |  |  | -0.01502 | 0.008856 |  |
| params.loss_y_g0 | 0.431 |  |  | 0.4323 | 0.4321 |  |
| params.loss_z_g0 | 0.001525 |  |  | 0.002339 | 0.002186 |  |
| params.outer_asym_pct | -3.429 (missed) |  |  | -3.669 (missed) | -6.716 (missed) | -0.5 to 0.5 (params_outer) |
| params.outer_growth | 0.3173 |  |  | 0.2403 | 0.2746 |  |
| params.outer_neg_us | -124.7 |  |  | -71.4 | -108.8 |  |
| params.outer_pos_us | -129 |  |  | -74.06 | -116.4 |  |
| params.tau_spread_pct | 8.595 (missed) |  |  | 1.841 (met) | 8.809 (missed) | at most 3 (node_time_constants) |
| params.tau_x_ns | 70.07 |  |  | 144.8 | 80.02 |  |
| params.tau_y_ns | 65.81 |  |  | 142.2 | 76.38 |  |
| params.tau_z_ns | 64.34 |  |  | 142.3 | 73.27 |  |
| params.x_offset_mv | -0.01099 |  |  | -0.02296 | 0.03612 |  |
| slicer.offset_mv | 0 |  |  | 0 | 0 |  |
| slicer.threshold_0_mv | 0.03662 |  |  | 0.03662 | 0.03662 |  |
| slicer.threshold_1_mv | 0.03662 |  |  | 0.03662 | 0.03662 |  |
| xnet.xnet_ebrk_neg_mv | -37.7 |  |  | -45.7 | -44.83 |  |
| xnet.xnet_ebrk_pos_mv | 37.57 |  |  | 44.99 | 44.04 |  |
| xnet.xnet_inner_us | 57.98 |  |  | 34.01 | 52.67 |  |
| xnet.xnet_outer_err_pct | 26.94 (missed) |  |  | 40.44 (missed) | 13.51 (missed) | at most 10 (x_net_conductance) |
| xnet.xnet_outer_us | -126.7 |  |  | -71.88 | -111.8 |  |
