# Crossings of the ranges

Each block's bench and the filter's trim and range benches at the crossings that the specification's ranges allow, outside the sign-off corners: slow and cold at 3.0 V, fast and hot at 3.0 V, and the passives at the end opposite to the transistors. Written by `make crossings` from the run `signoff sim benches/crossings.toml cccdba_block cccda_block cccda_input_block summer_block bias_block tune_master_block tune_comparator_block levelshift_block codemux_block detectors_block --schematic; trim range --samples 0, both at --corner ss_cold,ff_hot_3v0,ss_hot_bcs,ff_cold_wcs`. The block benches probe devices by their schematic names, so they run on the schematic; the trim and range benches run on the schematic with the extracted CCCDBA core. Every figure that the benches print is kept, failures too.

### bias_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| headroom_v | 0.3687 | 0.1918 | 0.2691 | 0.2928 |
| idd_ua | 146.8 | 147.4 | 146.9 | 148.2 |
| if0_code0_ua | 0.1176 | 0.1185 | 0.1176 | 0.1192 |
| if0_code511_ua | 58.56 | 58.62 | 58.5 | 59.19 |
| if0_code87_ua | 10.16 | 10.2 | 10.17 | 10.27 |
| if0m_high_ua | 10.21 | 10.26 | 10.23 | 10.33 |
| if0m_low_ua | 10.1 | 10.14 | 10.11 | 10.21 |
| im_ua | 10.13 | 10.16 | 10.14 | 10.22 |
| iq_code511_q31_ua | 62.24 | 62.31 | 62.19 | 62.91 |
| iq_q0_ua | 0.9369 | 0.9458 | 0.9428 | 0.9465 |
| iq_q12_ua | 4.746 | 4.773 | 4.757 | 4.799 |
| iq_q31_ua | 10.79 | 10.84 | 10.81 | 10.91 |
| is1_ua | 10.13 | 10.16 | 10.14 | 10.22 |
| ix0_ua | 10.13 | 10.16 | 10.14 | 10.22 |
| master_match_b_pct | -0.004957 | -0.005236 | -0.005166 | -0.005286 |
| master_match_pct | -0.004957 | -0.005236 | -0.005166 | -0.005286 |
| probe_high_lsb | 0.5068 | 0.5086 | 0.5076 | 0.511 |
| probe_low_lsb | -0.5157 | -0.518 | -0.5168 | -0.5206 |
| probe_step_lsb | 1.022 | 1.027 | 1.024 | 1.032 |
| q_ratio_error_pct | -0.2969 | -0.2086 | -0.1939 | -0.3209 |

### cccda_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| phq_1meg | -0.05108 | -0.05549 | -0.05551 | -0.04992 |
| phq_4meg | -0.2036 | -0.221 | -0.2211 | -0.199 |
| phq_lf | -5.108e-05 | -5.55e-05 | -5.552e-05 | -4.992e-05 |
| x1_27u_margin_min_mv | 150.8 | 96.29 | 180.9 | 154.8 |
| x1_62u_idd_ua | 1243 | 1398 | 1409 | 1241 |
| x1_62u_margin_min_mv | 121.5 | 71.25 | 95.14 | 128.1 |
| x1_copy_gain_hi_neg | 1.011 | 1.032 | 1.018 | 1.022 |
| x1_copy_gain_hi_pos | 0.9789 | 0.9747 | 0.9765 | 0.9809 |
| x1_copy_gain_lo_neg | 1.008 | 1.02 | 1.011 | 1.018 |
| x1_copy_gain_lo_pos | 0.9874 | 0.9832 | 0.9849 | 0.9884 |
| x1_copy_neg_margin_min_mv | 147.4 | -95.53 | -13.94 | 72.51 |
| x1_copy_pos_margin_min_mv | 145.8 | 290.3 | 191.2 | 511.2 |
| x1_gain_hi | 0.9974 | 0.9992 | 0.9972 | 1.003 |
| x1_gain_lo | 1 | 1.001 | 0.9995 | 1.005 |
| x1_gain_vmid | 0.9991 | 1 | 0.9986 | 1.004 |
| x1_idd_ua | 161.8 | 172.3 | 171.1 | 166.3 |
| x1_lag_1meg_mrad | 51.03 | 55.43 | 55.46 | 49.87 |
| x1_lag_4meg_mrad | 203.5 | 220.9 | 221 | 198.9 |
| x1_margin_min_mv | 136.5 | 159.8 | 177.4 | 141.9 |
| x1_noise_na | 6.633 | 7.149 | 7.041 | 6.851 |
| x1_rp_ohm | 6392 | 6835 | 7132 | 5960 |
| zp_offset_na | -62.57 | -84.4 | -71.07 | -86.91 |
| x1 at 27 uA: limited by | xturncasc_n.nsg13_hv_nmos | xturn_n.nsg13_hv_nmos | xturn_n.nsg13_hv_nmos | xturncasc_n.nsg13_hv_nmos |
| x1 at 4.69 uA: limited by | xturncasc_n.nsg13_hv_nmos | xturn_n.nsg13_hv_nmos | xturncasc_n.nsg13_hv_nmos | xturncasc_n.nsg13_hv_nmos |
| x1 at 62 uA: limited by | xfeed_p.nsg13_hv_pmos | xturn_n.nsg13_hv_nmos | xfeed_p.nsg13_hv_pmos | xturncasc_n.nsg13_hv_nmos |
| x1 copies at +10 uA in p: limited by | xzcasc4.nsg13_hv_nmos | xzcasc4.nsg13_hv_nmos | xzcasc4.nsg13_hv_nmos | xzbottom4.nsg13_hv_nmos |
| x1 copies at -10 uA in p: limited by | xzbottom4.nsg13_hv_nmos | xzbottom4.nsg13_hv_nmos | xzbottom4.nsg13_hv_nmos | xzbottom4.nsg13_hv_nmos |

### cccda_input_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| ph1_1meg | -0.007615 | -0.008063 | -0.008348 | -0.007053 |
| ph1_4meg | -0.03048 | -0.03228 | -0.03342 | -0.02823 |
| ph4_1meg | -0.007657 | -0.008106 | -0.00839 | -0.007095 |
| ph4_4meg | -0.03065 | -0.03245 | -0.03359 | -0.0284 |
| phs2_1meg | -0.01706 | -0.01793 | -0.01899 | -0.01534 |
| phs2_4meg | -0.06825 | -0.07172 | -0.07596 | -0.06137 |
| phs3_1meg | -0.01705 | -0.01792 | -0.01898 | -0.01533 |
| phs3_4meg | -0.06822 | -0.0717 | -0.07594 | -0.06134 |
| phs_1meg | -0.01705 | -0.01792 | -0.01898 | -0.01533 |
| phs_4meg | -0.06822 | -0.07169 | -0.07593 | -0.06135 |
| x0_copy_peak_ua | 9.849 | 9.845 | 9.83 | 9.876 |
| x0_gain_hi | -1 | -1.001 | -1 | -1.001 |
| x0_gain_lo | -1 | -1 | -1 | -1.001 |
| x0_gain_vmid | -1 | -1.001 | -1 | -1.001 |
| x0_idd_ua | 124.3 | 132.3 | 127 | 137 |
| x0_lag_1meg_mrad | 7.615 | 8.063 | 8.348 | 7.053 |
| x0_lag_4meg_mrad | 30.48 | 32.28 | 33.42 | 28.23 |
| x0_lag_load_1meg_mrad | 7.657 | 8.106 | 8.39 | 7.095 |
| x0_lag_load_4meg_mrad | 30.65 | 32.45 | 33.59 | 28.4 |
| x0_lag_source_1meg_mrad | 17.05 | 17.92 | 18.98 | 15.33 |
| x0_lag_source_4meg_mrad | 68.22 | 71.69 | 75.93 | 61.35 |
| x0_lag_source_hi_1meg_mrad | 17.06 | 17.93 | 18.99 | 15.34 |
| x0_lag_source_hi_4meg_mrad | 68.25 | 71.72 | 75.96 | 61.37 |
| x0_lag_source_lo_1meg_mrad | 17.05 | 17.92 | 18.98 | 15.33 |
| x0_lag_source_lo_4meg_mrad | 68.22 | 71.7 | 75.94 | 61.34 |
| x0_margin_0_mv | 203.5 | 192.5 | 169.6 | 167.1 |
| x0_margin_sink_mv | 136.6 | 143.9 | 163.2 | 114.4 |
| x0_margin_source_mv | 156.5 | 122.1 | 176.1 | 125.5 |
| x0_n_mv | -6.377 | -4.008 | -5.824 | -2.806 |
| x0_noise_100k_pa | 6.328 | 6.701 | 6.603 | 6.697 |
| x0_noise_1meg_pa | 2.804 | 3.03 | 2.957 | 2.959 |
| x0_noise_na | 9.139 | 9.898 | 9.664 | 9.652 |
| x0_offset_hi_na | -82.94 | -63.01 | -76.82 | -57.44 |
| x0_offset_lo_na | -55.92 | -32 | -49.16 | -26.78 |
| x0_offset_na | -70.31 | -48.6 | -64.07 | -42.63 |
| x0_rn_ohm | 1524 | 1592 | 1720 | 1334 |
| x0_thd_pct | 0.03922 | 0.03856 | 0.04248 | 0.03242 |
| x0 at +10 uA: limited by | xzbottom3.nsg13_hv_nmos | xtopcasc.nsg13_hv_pmos | xzbottomcasc3.nsg13_hv_nmos | xbottom.nsg13_hv_nmos |
| x0 at -10 uA: limited by | xztop2.nsg13_hv_pmos | xbottomcasc.nsg13_hv_nmos | xztop2.nsg13_hv_pmos | xtop.nsg13_hv_pmos |
| x0 at 0: limited by | xzbottom3.nsg13_hv_nmos | xbottomcasc.nsg13_hv_nmos | xzbottomcasc3.nsg13_hv_nmos | xbottom.nsg13_hv_nmos |

### cccdba_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| ib_pin_v | 1.647 | 1.3 | 1.523 | 1.423 |
| idd_ua | 190.4 | 193.9 | 191.8 | 196.3 |
| ip_peak_ua | 10.17 | 10.14 | 10.12 | 10.19 |
| margin_min | 0.1081 | 0.1984 | 0.1032 | 0.3006 |
| margin_xbias | 0.6694 | 0.5089 | 0.6051 | 0.5725 |
| margin_xbiastop | 0.9034 | 0.7071 | 0.8399 | 0.7705 |
| margin_xbottom_n | 0.7372 | 0.5899 | 0.6877 | 0.6401 |
| margin_xbottom_p | 0.7371 | 0.5898 | 0.6876 | 0.6401 |
| margin_xbottomcasc_p | 0.4009 | 0.6411 | 0.3892 | 1.24 |
| margin_xbottomcopy_p | 0.5713 | 0.3922 | 0.4869 | 0.4772 |
| margin_xbottomturn_p | 1.005 | 0.8425 | 0.9689 | 0.8821 |
| margin_xfeed_n | 0.1081 | 0.2282 | 0.1032 | 0.4771 |
| margin_xfeed_p | 0.1081 | 0.2282 | 0.1032 | 0.4771 |
| margin_xfeed_w | 0.1081 | 0.2282 | 0.1032 | 0.4771 |
| margin_xndiode_n | 1.018 | 0.85 | 0.9653 | 0.9567 |
| margin_xndiode_p | 1.018 | 0.85 | 0.9653 | 0.9567 |
| margin_xndiode_w | 1.018 | 0.85 | 0.9653 | 0.9567 |
| margin_xnout_n | 0.1406 | 0.2592 | 0.1324 | 0.5619 |
| margin_xnout_p | 0.1399 | 0.2587 | 0.1317 | 0.5616 |
| margin_xnout_w1 | 0.1399 | 0.2587 | 0.1317 | 0.5616 |
| margin_xnout_w2 | 0.1399 | 0.2587 | 0.1317 | 0.5616 |
| margin_xpdiode_n | 0.8544 | 0.6768 | 0.7876 | 0.7438 |
| margin_xpdiode_p | 0.8544 | 0.6768 | 0.7876 | 0.7438 |
| margin_xpdiode_w | 0.8544 | 0.6768 | 0.7876 | 0.7438 |
| margin_xpout_n | 0.1877 | 0.2722 | 0.1589 | 0.5959 |
| margin_xpout_p | 0.1878 | 0.2723 | 0.159 | 0.5959 |
| margin_xpout_w1 | 0.1878 | 0.2723 | 0.159 | 0.5959 |
| margin_xpout_w2 | 0.1878 | 0.2723 | 0.159 | 0.5959 |
| margin_xpref | 0.7631 | 0.5716 | 0.6773 | 0.6559 |
| margin_xsink_n | 0.1493 | 0.2714 | 0.1478 | 0.5702 |
| margin_xsink_p | 0.1493 | 0.2714 | 0.1478 | 0.5702 |
| margin_xsink_w | 0.1493 | 0.2714 | 0.1478 | 0.5702 |
| margin_xtap | 0.6694 | 0.51 | 0.6054 | 0.5745 |
| margin_xtapcasc | 0.9364 | 1.221 | 1 | 1.756 |
| margin_xtop_n | 0.8644 | 0.6884 | 0.8032 | 0.7504 |
| margin_xtop_p | 0.8647 | 0.6886 | 0.8036 | 0.7505 |
| margin_xtopcopy_p | 1.381 | 1.435 | 1.306 | 2.099 |
| margin_xtopturn_p | 0.8402 | 0.7066 | 0.8127 | 0.7372 |
| margin_xwbottom | 0.7371 | 0.5898 | 0.6876 | 0.6401 |
| margin_xwtop | 0.8647 | 0.6886 | 0.8036 | 0.7505 |
| margin_xzbottom_n | 0.5709 | 0.3907 | 0.4868 | 0.4733 |
| margin_xzbottom_p | 0.3941 | 0.1984 | 0.2866 | 0.3006 |
| margin_xzcasc_n | 0.395 | 0.5239 | 0.411 | 0.8056 |
| margin_xzcasc_p | 0.395 | 0.5237 | 0.4109 | 0.8057 |
| margin_xztop_n | 1.201 | 1.165 | 1.159 | 1.504 |
| margin_xztop_p | 1.011 | 0.9606 | 0.947 | 1.319 |
| noise_100k_pa | 5.608 | 5.816 | 5.83 | 5.667 |
| noise_1k_pa | 42.91 | 42.45 | 43.46 | 42.79 |
| noise_1meg_pa | 4.368 | 4.666 | 4.615 | 4.459 |
| noise_total_na | 13.83 | 14.76 | 14.61 | 14.12 |
| nz_gain | 0.9978 | 0.9978 | 0.9976 | 0.9996 |
| nz_phase_mrad | 22.34 | 24.63 | 24.66 | 21.92 |
| p_offset_mv | -1.346 | -0.7198 | -1.143 | -0.492 |
| pinv_gain | 0.9975 | 0.9974 | 0.9973 | 0.9993 |
| pinv_offset_na | 139.2 | 183.3 | 152.1 | 202.3 |
| pinv_phase_4meg_mrad | 143.1 | 159.4 | 158.9 | 141.2 |
| pinv_phase_mrad | 35.89 | 39.98 | 39.88 | 35.39 |
| pz_gain | 0.9882 | 0.9843 | 0.9858 | 0.9909 |
| pz_large_gain | 0.9884 | 0.9839 | 0.9858 | 0.9911 |
| pz_phase_4meg_mrad | 166.9 | 185.7 | 185.5 | 164.2 |
| pz_phase_mrad | 41.94 | 46.68 | 46.63 | 41.26 |
| pz_thd_pct | 0.165 | 0.1452 | 0.1718 | 0.1377 |
| rn_kohm_10u | 3.215 | 3.505 | 3.665 | 3.016 |
| rn_kohm_110n | 54.07 | 57.7 | 62.86 | 40.93 |
| rn_kohm_1u | 15.46 | 17.59 | 18.39 | 13.87 |
| rn_kohm_58u | 1.15 | 1.216 | 1.297 | 1.068 |
| rout_mohm | 1.24 | 1.591 | 1.47 | 1.629 |
| rp_kohm_10u | 3.215 | 3.505 | 3.665 | 3.016 |
| rp_kohm_110n | 54.07 | 57.7 | 62.86 | 40.93 |
| rp_kohm_1u | 15.46 | 17.59 | 18.39 | 13.87 |
| rp_kohm_58u | 1.15 | 1.216 | 1.297 | 1.068 |
| rw_kohm_10u | 3.202 | 3.493 | 3.651 | 3.006 |
| rw_kohm_110n | 53.96 | 57.63 | 62.76 | 40.88 |
| rw_kohm_1u | 15.42 | 17.55 | 18.35 | 13.84 |
| rw_kohm_58u | 1.135 | 1.206 | 1.279 | 1.062 |
| rw_to_rp_pct_10u | -0.4096 | -0.3462 | -0.382 | -0.3277 |
| rw_to_rp_pct_110n | -0.2097 | -0.1188 | -0.1668 | -0.1092 |
| rw_to_rp_pct_1u | -0.24 | -0.1817 | -0.2122 | -0.1836 |
| rw_to_rp_pct_58u | -1.242 | -0.8269 | -1.39 | -0.5512 |
| w1_offset_mv | -1.325 | -0.7075 | -1.122 | -0.4847 |
| w2_offset_mv | -1.346 | -0.7198 | -1.143 | -0.492 |
| z_offset_na | 115.5 | 77.09 | 97.72 | -3.971 |
| zw1_phase_mrad | 19.11 | 21.21 | 21.47 | 18.37 |
| zw2_phase_mrad | 19.2 | 21.31 | 21.57 | 18.44 |
| zw_loop_kohm | 6.903 | 7.344 | 7.773 | 6.155 |

### codemux_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| b0 | 3 | 3 | 3 | 3.6 |
| b1 | 3 | 3 | 3 | 3.6 |
| b2 | 3 | 3 | 3 | 3.6 |
| b3 | 1.483e-11 | 4.982e-08 | 2.46e-09 | 7.865e-09 |
| b4 | 3 | 3 | 3 | 3.6 |
| b5 | 1.468e-11 | 4.982e-08 | 2.46e-09 | 7.865e-09 |
| b6 | 3 | 3 | 3 | 3.6 |
| b7 | 1.407e-11 | 4.982e-08 | 2.458e-09 | 7.865e-09 |
| b8 | 1.327e-11 | 4.982e-08 | 2.457e-09 | 7.865e-09 |
| codemux_errors | 0 | 0 | 0 | 0 |
| codemux_high_v | 3 | 3 | 3 | 3.6 |
| codemux_low_v | 1.457e-11 | 4.982e-08 | 2.459e-09 | 7.865e-09 |
| codemux_static_na | 0.000129 | 0.2784 | 0.01282 | 0.0251 |
| if0_loop_ua | 48.98 | 49.31 | 49.14 | 49.54 |
| if0_pins_ua | 10.16 | 10.2 | 10.17 | 10.27 |
| loop_delay_ns | 1.538 | 1.215 | 1.703 | 0.8183 |
| select_delay_ns | 0.7934 | 0.6504 | 0.8611 | 0.5046 |

### detectors_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| clock_detect_idd_ua | 0.7762 | 0.7377 | 0.6526 | 1.247 |
| clock_levelup_idd_ua | 3.551 | 3.564 | 3.441 | 4.477 |
| clock_lost_us | 1.555 | 1.518 | 1.674 | 1.186 |
| clock_ok_rise_ns | 5.097 | 4.074 | 5.199 | 3.334 |
| goodv | 3 | 3 | 3 | 3.6 |
| lost | 4.157e-06 | 4.12e-06 | 4.276e-06 | 3.788e-06 |
| ok_rise | 1.051e-07 | 1.041e-07 | 1.052e-07 | 1.033e-07 |
| okl_lost | 4.158e-06 | 4.121e-06 | 4.277e-06 | 3.788e-06 |
| run_errors | 0 | 0 | 0 | 0 |
| runv | 3 | 3 | 3 | 3.6 |
| sel_errors | 0 | 0 | 0 | 0 |
| sel_on | 0.9207 | 0.7886 | 0.867 | 0.9011 |
| selv | 3 | 3 | 3 | 3.6 |
| stop | 2.602e-06 | 2.602e-06 | 2.602e-06 | 2.601e-06 |
| supply_good_idd_ua | 2.214 | 2.154 | 1.787 | 4.041 |
| vdd_off | 2.32 | 1.574 | 1.947 | 1.959 |
| vdd_off_v | 2.32 | 1.574 | 1.947 | 1.959 |
| vdd_on | 2.456 | 1.703 | 2.086 | 2.084 |
| vdd_on_v | 2.455 | 1.703 | 2.086 | 2.084 |
| vddd_hysteresis_mv | 93.21 | 102.8 | 101.9 | 108.7 |
| vddd_off | 0.8275 | 0.6858 | 0.7651 | 0.7924 |
| vddd_off_v | 0.8275 | 0.6858 | 0.7651 | 0.7924 |
| vddd_on | 0.9207 | 0.7886 | 0.867 | 0.9011 |
| vddd_on_v | 0.9207 | 0.7886 | 0.867 | 0.9011 |
| vgoodv | 3 | 3 | 3 | 3.6 |

### levelshift_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| dn_high | 1.32 | 1.32 | 1.32 | 1.32 |
| dn_low | 8.786e-09 | 2.734e-06 | 4.927e-08 | 2.288e-07 |
| leveldown_delay_worst_ns | 0.5979 | 0.4456 | 0.617 | 0.4165 |
| leveldown_fall_ns | 0.4427 | 0.3609 | 0.4715 | 0.3378 |
| leveldown_high_v | 1.32 | 1.32 | 1.32 | 1.32 |
| leveldown_into_vddd_na | -0.001557 | -0.172 | 0.01394 | -0.03121 |
| leveldown_low_v | 8.786e-09 | 2.734e-06 | 4.927e-08 | 2.288e-07 |
| leveldown_rise_ns | 0.2742 | 0.2235 | 0.294 | 0.2049 |
| leveldown_skew_ns | 0.1685 | 0.1374 | 0.1776 | 0.1328 |
| leveldown_skew_worst_ns | 0.3266 | 0.2294 | 0.331 | 0.2266 |
| leveldown_static_na | 0.01581 | 3.21 | 0.05993 | 0.3264 |
| levelup_delay_worst_ns | 1.387 | 1.087 | 1.521 | 0.9025 |
| levelup_fall_ns | 1.174 | 0.999 | 1.32 | 0.8752 |
| levelup_high_v | 3 | 3 | 3 | 3 |
| levelup_into_vddd_na | -1.799e-14 | 1.631e-12 | 3.318e-13 | 2.399e-13 |
| levelup_low_v | 9.245e-12 | 3.955e-08 | 2.165e-09 | 2.641e-09 |
| levelup_rise_ns | 1.066 | 0.9008 | 1.173 | 0.8061 |
| levelup_skew_ns | 0.1076 | 0.09823 | 0.1467 | 0.06907 |
| levelup_skew_worst_ns | -0.1262 | 0.09823 | 0.1467 | 0.06907 |
| levelup_static_na | 0.1094 | 3.503 | 0.1819 | 0.4213 |
| levelup_vddd_off_v | 9.256e-12 | 3.954e-08 | 2.163e-09 | 7.742e-09 |
| up_high | 3 | 3 | 3 | 3 |
| up_low | 9.245e-12 | 3.955e-08 | 2.165e-09 | 2.641e-09 |

### summer_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| ph_1meg | -0.003218 | -0.003332 | -0.003462 | -0.002918 |
| ph_4meg | -0.01288 | -0.01334 | -0.01386 | -0.01168 |
| summer_gain_hi | -1.002 | -1.002 | -1.002 | -1.003 |
| summer_gain_lo | -1.001 | -1.001 | -1.001 | -1.003 |
| summer_gain_vmid | -1.002 | -1.002 | -1.002 | -1.003 |
| summer_idd_ua | 79.43 | 83.96 | 80.8 | 87.06 |
| summer_in_mv | -4.292 | -2.021 | -3.774 | -0.8396 |
| summer_lag_1meg_mrad | 3.218 | 3.332 | 3.462 | 2.918 |
| summer_lag_4meg_mrad | 12.88 | 13.34 | 13.86 | 11.68 |
| summer_margin_0_mv | 190.7 | 122.1 | 196.6 | 177.6 |
| summer_margin_sink_mv | 105.2 | 139.3 | 119.5 | 121.1 |
| summer_margin_source_mv | 131.2 | -22.82 | 108.1 | 121.9 |
| summer_noise_100k_pa | 13.27 | 13.18 | 13.11 | 14 |
| summer_noise_1meg_pa | 5.164 | 5.323 | 5.232 | 5.458 |
| summer_noise_na | 16.31 | 16.88 | 16.58 | 17.26 |
| summer_offset_hi_na | -104.2 | -110 | -94.6 | -154.1 |
| summer_offset_lo_na | 11.61 | 5.359 | 12.39 | -21.31 |
| summer_offset_na | -47.82 | -53.95 | -42.58 | -88.24 |
| summer_peak_ua | 9.999 | 10 | 9.998 | 10.01 |
| summer_rin_ohm | 1124 | 1173 | 1264 | 983.5 |
| summer_thd_pct | 0.003248 | 0.002213 | 0.002966 | 0.002403 |
| summer at +30 uA: limited by | xs3.xbottom.nsg13_hv_nmos | xs3.xtopcasc.nsg13_hv_pmos | xs3.xtopcasc.nsg13_hv_pmos | xs3.xtopcasc.nsg13_hv_pmos |
| summer at -30 uA: limited by | xs2.xtop.nsg13_hv_pmos | xs2.xtop.nsg13_hv_pmos | xs3.xtop.nsg13_hv_pmos | xs3.xtop.nsg13_hv_pmos |
| summer at 0: limited by | xs2.xbottom.nsg13_hv_nmos | xs3.xtopcasc.nsg13_hv_pmos | xs3.xbottom.nsg13_hv_nmos | xs3.xbottom.nsg13_hv_nmos |

### tune_comparator_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| decision_delay_ns | 1.06 | 0.9012 | 1.18 | 0.6662 |
| decision_logic_delay_ns | 1.615 | 1.324 | 1.764 | 0.9709 |
| dmid | 5.112e-09 | 1.08 | 1.08 | 1.32 |
| dsecond | 5.112e-09 | 2.768e-06 | 4.668e-08 | 2.288e-07 |
| idd_ua | 18.95 | 28.64 | 29.19 | 19.78 |
| kick_end | 2.228e-07 | 1.923e-07 | 1.809e-07 | 2.164e-07 |
| kick_strobe | 3.627e-07 | 7.195e-07 | 6.404e-07 | 5.389e-07 |
| kickback_end_uv | 0.2228 | 0.1923 | 0.1809 | 0.2164 |
| kickback_integrate_mv | 21.82 | 24.92 | 23.47 | 23.47 |
| kickback_peak_mv | 121.4 | 120.8 | 110.9 | 137.2 |
| kickback_strobe_uv | 0.3627 | 0.7195 | 0.6404 | 0.5389 |
| loop1_dc_db | 19.65 | 20.57 | 20.72 | 19.59 |
| loop2_dc_db | 23.17 | 23.25 | 23.19 | 23.33 |
| offset_mv | 0.09375 | 0.03125 | 0.03125 | 0.03125 |
| phase1 | -63.11 | -61.67 | -61.45 | -63.05 |
| phase2 | -79.26 | -78.78 | -78.83 | -79.15 |
| pm1_deg | 116.9 | 118.3 | 118.5 | 117 |
| pm2_deg | 100.7 | 101.2 | 101.2 | 100.9 |
| ref_strobe | 1.75 | 1.75 | 1.75 | 2.05 |
| reference_kick_peak_mv | 291.7 | 309.2 | 265.7 | 364.9 |
| reference_kick_strobe_uv | 2 | 2 | 2 | 2 |
| resolve_errors_0p2mv | 0 | 0 | 0 | 0 |
| startup_idd_ratio | 0.9974 | 0.998 | 0.9986 | 0.9951 |
| ugf1 | 6.302e+06 | 9.17e+06 | 8.924e+06 | 6.66e+06 |
| ugf1_mhz | 6.302 | 9.17 | 8.924 | 6.66 |
| ugf2 | 1.93e+07 | 2.773e+07 | 2.628e+07 | 2.144e+07 |
| ugf2_mhz | 19.3 | 27.73 | 26.28 | 21.44 |
| worst_offset_mv | 0.09375 | 0.03125 | 0.03125 | 0.03125 |

### tune_master_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| cascode_511_mv | -450.7 | -538 | -485.4 | -554.4 |
| cell_idd_ua | 192.6 | 196.3 | 193.8 | 199.9 |
| headroom_511_mv | 142.8 | 137.6 | 147.4 | 140.5 |
| hold_na | 29.41 | 1.523 | 11.41 | 17.87 |
| loop_integrate_dc_db | 59.77 | 60.69 | 60.16 | 60.73 |
| loop_memory_dc_db | 53.76 | 54.21 | 53.94 | 54.21 |
| loop_reset_dc_db | 58.79 | 59.74 | 59.26 | 59.5 |
| lossy_error_pct | 0.04381 | 0.04353 | 0.03518 | 0.05051 |
| master_idd_ua | 263.5 | 268.8 | 265.7 | 273.6 |
| phase_integrate | -96.56 | -105.3 | -105.1 | -96.11 |
| phase_integrate_code0 | -107.9 | -124.2 | -123.9 | -107.1 |
| phase_memory | -100.3 | -100.6 | -101.3 | -99.14 |
| phase_reset | -94.66 | -102.5 | -102.5 | -93.75 |
| phase_reset_code0 | -108.3 | -124.6 | -124.3 | -107.6 |
| pin_error_pct | -0.1304 | -0.09717 | -0.1433 | -0.05573 |
| pm_integrate_code0_deg | 72.12 | 55.8 | 56.1 | 72.86 |
| pm_integrate_deg | 83.44 | 74.68 | 74.87 | 83.89 |
| pm_master_deg | 71.75 | 55.44 | 55.73 | 72.42 |
| pm_memory_deg | 79.68 | 79.38 | 78.66 | 80.86 |
| pm_reset_code0_deg | 71.75 | 55.44 | 55.73 | 72.42 |
| pm_reset_deg | 85.34 | 77.5 | 77.49 | 86.25 |
| ramp_122_high_mv | 541.3 | 610.4 | 582.8 | 693.6 |
| ramp_122_low_mv | 538.4 | 606.8 | 579.4 | 689.9 |
| ramp_128_high_mv | 557.5 | 629.5 | 600.8 | 714.3 |
| ramp_128_low_mv | 555.2 | 627 | 598.5 | 711.2 |
| ramp_511_high_mv | 798.7 | 953.6 | 859.5 | 1196 |
| ramp_66_high_mv | 370.6 | 412.8 | 395.5 | 474 |
| ramp_66_low_mv | 368.5 | 411.3 | 394.2 | 470.8 |
| ramp_87_high_mv | 440.1 | 492.7 | 471.4 | 563.4 |
| ramp_87_low_mv | 436.9 | 489 | 467.9 | 559.3 |
| ramp_88_high_mv | 443.2 | 496.3 | 474.8 | 567.3 |
| ramp_88_low_mv | 440 | 492.5 | 471.2 | 563.2 |
| ramp_end_v | 1.112 | 1.005 | 1.075 | 1.144 |
| reset_level_v | 0.6703 | 0.5114 | 0.602 | 0.5795 |
| settle_256_128_lsb | 1.932 | -1.898 | -1.206 | 0.1793 |
| settle_256_128_pct | 0.8216 | -0.761 | -0.4711 | 0.08001 |
| settle_511_66_lsb | 10.54 | -0.2638 | 3.036 | 4.465 |
| settle_66_122_lsb | -0.5594 | 0.7334 | 0.5321 | -0.02407 |
| settle_87_88_lsb | -0.0204 | -0.01872 | -0.02224 | -0.0115 |
| settle_87_88_pct | -0.01516 | -0.01452 | -0.01721 | -0.008444 |
| threshold_mv | 487.6 | 487.8 | 487.8 | 585.1 |
| tune_idd_ua | 50.7 | 52.16 | 51.63 | 53.23 |
| ugf_integrate | 1.002e+07 | 1.1e+07 | 1.034e+07 | 1.123e+07 |
| ugf_integrate_code0 | 1.948e+07 | 2.084e+07 | 1.965e+07 | 2.165e+07 |
| ugf_integrate_code0_mhz | 19.48 | 20.84 | 19.65 | 21.65 |
| ugf_integrate_mhz | 10.02 | 11 | 10.34 | 11.23 |
| ugf_memory | 4.846e+06 | 5.101e+06 | 4.935e+06 | 5.107e+06 |
| ugf_memory_mhz | 4.846 | 5.101 | 4.936 | 5.107 |
| ugf_reset | 8.946e+06 | 9.91e+06 | 9.366e+06 | 9.762e+06 |
| ugf_reset_code0 | 1.962e+07 | 2.093e+07 | 1.974e+07 | 2.18e+07 |
| ugf_reset_code0_mhz | 19.62 | 20.93 | 19.74 | 21.8 |
| ugf_reset_mhz | 8.946 | 9.91 | 9.366 | 9.762 |
| vhigh_v | 1.959 | 1.788 | 1.893 | 2.071 |
| vlow_v | 1.472 | 1.3 | 1.405 | 1.486 |
| vout_reset_v | 1.549 | 1.219 | 1.414 | 1.354 |
| z_rout_mohm | 103.6 | 104.2 | 129 | 89.82 |

### range

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| f0_high_khz | 2462 | 2762 | 2570 | 2709 |
| f0_low_khz | 599.1 | 598.3 | 593.2 | 595.5 |
| headroom_mv | 101.6 | 86.61 | 94.52 | 120.8 |
| low_code | 45 | 40 | 42 | 40 |
| q_high | 0.9669 | 1.017 | 0.9844 | 0.9898 |
| q_low | 1.05 | 1.079 | 1.076 | 1.051 |
| runs | 7 | 7 | 7 | 7 |
| step_pct | 1.448 | 1.712 | 1.601 | 1.64 |

### trim

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| bp_peak_db | -0.1135 | 0.3693 | 0.3076 | 0.0153 |
| code | 102 | 87 | 94 | 91 |
| f0_error_pct | 0.1151 | 0.2793 | 0.03613 | 0.2529 |
| f0_khz | 1001 | 997.2 | 1000 | 1003 |
| f0_untrimmed_khz | 908.6 | 997.2 | 953.1 | 975.3 |
| q | 1.031 | 1.062 | 1.057 | 1.032 |
| runs | 7 | 2 | 5 | 4 |
