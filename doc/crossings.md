# Crossings of the ranges

Each block's bench and the filter's trim and range benches at the crossings that the specification's ranges allow, outside the sign-off corners: slow and cold at 3.0 V, fast and hot at 3.0 V, and the passives at the end opposite to the transistors. Written by `make crossings` from the run `signoff sim benches/crossings.toml cccdba_block cccda_block cccda_input_block summer_block bias_block --schematic; trim range --samples 0, both at --corner ss_cold,ff_hot_3v0,ss_hot_bcs,ff_cold_wcs`. The block benches probe devices by their schematic names, so they run on the schematic; the trim and range benches run on the schematic with the extracted CCCDBA core. Every figure that the benches print is kept, failures too.

### bias_block

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| headroom_v | 0.3687 | 0.1918 | 0.2691 | 0.2928 |
| idd_ua | 126.3 | 126.8 | 126.5 | 127.5 |
| if0_code0_ua | 0.1176 | 0.1185 | 0.1176 | 0.1192 |
| if0_code511_ua | 58.56 | 58.62 | 58.5 | 59.19 |
| if0_code87_ua | 10.16 | 10.2 | 10.17 | 10.27 |
| iq_code511_q31_ua | 62.24 | 62.31 | 62.19 | 62.91 |
| iq_q0_ua | 0.9369 | 0.9458 | 0.9428 | 0.9465 |
| iq_q12_ua | 4.746 | 4.773 | 4.757 | 4.799 |
| iq_q31_ua | 10.79 | 10.84 | 10.81 | 10.91 |
| is1_ua | 10.13 | 10.16 | 10.14 | 10.22 |
| ix0_ua | 10.13 | 10.16 | 10.14 | 10.22 |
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

### range

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| f0_high_khz | 2503 | 2814 | 2621 | 2749 |
| f0_low_khz | 591.8 | 599.8 | 596.1 | 594.9 |
| headroom_mv | 101.6 | 86.61 | 94.55 | 120.8 |
| low_code | 43 | 39 | 41 | 39 |
| q_high | 0.9551 | 1.004 | 0.9725 | 0.9772 |
| q_low | 1.041 | 1.067 | 1.063 | 1.042 |
| runs | 7 | 5 | 7 | 7 |
| step_pct | 1.509 | 1.757 | 1.65 | 1.684 |

### trim

| figure | ss_cold | ff_hot_3v0 | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| bp_peak_db | -0.1945 | 0.2795 | 0.2133 | -0.05394 |
| code | 99 | 85 | 91 | 88 |
| f0_error_pct | 0.01961 | 0.1991 | 0.1045 | 0.2529 |
| f0_khz | 1000 | 1002 | 1001 | 997.5 |
| f0_untrimmed_khz | 924.4 | 1017 | 973.3 | 990.5 |
| q | 1.021 | 1.051 | 1.045 | 1.023 |
| runs | 6 | 3 | 4 | 3 |
