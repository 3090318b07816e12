Written by tools/crossings.py (make crossings): every figure of one nominal run a corner,
with the OTA extracted from build/layout/ota.gds and the other blocks on the schematic.

| bench | figure | cx_ss_1v32 | cx_ff_1v08 | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias | ib_code0 | 8.8871 | 13.061 | 11.36 | 10.548 |
| bias | ib_code1 | 9.3557 | 13.708 | 11.958 | 11.049 |
| bias | ib_code10 | 14.499 | 20.958 | 18.53 | 16.764 |
| bias | ib_code11 | 15.188 | 21.921 | 19.411 | 17.515 |
| bias | ib_code12 | 15.919 | 23.009 | 20.348 | 18.409 |
| bias | ib_code13 | 16.758 | 24.176 | 21.416 | 19.321 |
| bias | ib_code14 | 17.59 | 25.342 | 22.483 | 20.233 |
| bias | ib_code15 | 18.427 | 26.51 | 23.551 | 21.145 |
| bias | ib_code2 | 9.8227 | 14.355 | 12.556 | 11.552 |
| bias | ib_code3 | 10.293 | 15.004 | 13.154 | 12.056 |
| bias | ib_code4 | 10.79 | 15.742 | 13.791 | 12.661 |
| bias | ib_code5 | 11.357 | 16.532 | 14.517 | 13.273 |
| bias | ib_code6 | 11.924 | 17.32 | 15.241 | 13.889 |
| bias | ib_code7 | 12.492 | 18.112 | 15.967 | 14.505 |
| bias | ib_code8 | 13.12 | 19.035 | 16.767 | 15.263 |
| bias | ib_code9 | 13.81 | 19.997 | 17.649 | 16.013 |
| bias | ib_fix_na | 12.533 | 17.888 | 15.999 | 14.331 |
| bias | ib_na | 12.492 | 18.112 | 15.967 | 14.505 |
| bias | ib_supply_pct | 0.33942 | 0.94543 | 0.35472 | 1.1603 |
| bias | idd_na | 88.318 | 131.49 | 112.99 | 104.99 |
| bias | iref_na | 6.5656 | 9.9116 | 8.4006 | 7.8328 |
| bias | pb_in_ratio | 1.0769 | 1.0769 | 1.0769 | 1.0769 |
| bias | trim_min_step_pct | 4.7488 | 4.5202 | 4.7486 | 4.3662 |
| bias | trim_monotonic | 1 | 1 | 1 | 1 |
| bias | trim_step_pct | 5.2727 | 5.0965 | 5.264 | 5.2206 |
| buffer | gain | 0.99952 | 0.99932 | 0.9992 | 0.99948 |
| buffer | headroom_mv | 560.78 | 470.32 | 313.63 | 718.66 |
| buffer | idd_na | 34.019 | 47.127 | 43.334 | 37.709 |
| buffer | noise_uvrms | 15.396 | 16.466 | 14.282 | 17.722 |
| buffer | pole_hz | 38581 | 41363 | 48437 | 33445 |
| buffer | pole_khz | 38.581 | 41.363 | 48.437 | 33.445 |
| buffer | vout_cm | 0.73423 | 0.58469 | 0.74139 | 0.57635 |
| cmstep | code | 11 | 5 | 1 | 14 |
| cmstep | f_code0_hz | 630.33 | 819.59 | 964.1 | 536.08 |
| cmstep | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.4 |
| cmstep | f_search | 630.33..1203.5 | 819.59..1558.6 | 964.1..1820 | 536.07..1032.4 |
| cmstep | gain_low | -0.1385..-0.050296 | -0.022286..0.080396 | -0.17149..-0.078834 | 0.013799..0.11175 |
| cmstep | idd_corner_temp_na | 431.94 | 498.54 | 381.87 | 551.14 |
| cmstep | idd_search_na | 473.71 | 435.05 | 418.76 | 479.97 |
| cmstep | overshoot_pct | 0.41054 | 0.86584 | 0.15381 | 1.388 |
| cmstep | overshoot_x_pct | 0.24356 | 0.86584 | 0.15381 | 0.94668 |
| cmstep | overshoot_y_pct | 0.41054 | 0.69304 | 0.11727 | 1.388 |
| cmstep | settle_us | 65.87 | 63.227 | 86.481 | 82.349 |
| cmstep | settle_x_us | 62.87 | 54.227 | 74.481 | 49.349 |
| cmstep | settle_y_us | 65.87 | 63.227 | 86.481 | 82.349 |
| cmstep | step_x_mv | 20.078 | 19.9 | 19.959 | 20.007 |
| cmstep | step_y_mv | 20.071 | 19.883 | 19.955 | 19.993 |
| cmstep | x_end | 0.41313 | 0.41188 | 0.41072 | 0.41452 |
| cmstep | x_peak | 0.41318 | 0.41205 | 0.41075 | 0.41471 |
| cmstep | x_start | 0.39305 | 0.39198 | 0.39076 | 0.39451 |
| cmstep | y_end | 0.41536 | 0.41506 | 0.41301 | 0.41761 |
| cmstep | y_peak | 0.41545 | 0.4152 | 0.41304 | 0.41789 |
| cmstep | y_start | 0.39529 | 0.39518 | 0.39306 | 0.39762 |
| lowpass | code | 11 | 5 | 1 | 14 |
| lowpass | f_code0_hz | 630.33 | 819.54 | 964.15 | 536.06 |
| lowpass | f_code15_hz | 1203.5 | 1558.5 | 1820 | 1032.3 |
| lowpass | f_search | 630.33..1203.5 | 819.54..1558.5 | 964.15..1820 | 536.06..1032.3 |
| lowpass | gain_low | -0.13858..-0.05034 | -0.022011..0.080497 | -0.17142..-0.079173 | 0.014182..0.11178 |
| lowpass | idd_corner_temp_na | 431.95 | 498.53 | 381.88 | 551.14 |
| lowpass | idd_search_na | 473.72 | 435.05 | 418.76 | 479.96 |
| lowpass | pass_gain_db | -0.26504 | 0.35664 | 0.11083 | -0.00819 |
| lowpass | stop_atten_db | 42.641 | 42.53 | 43.401 | 42.477 |
| noise | code | 11 | 5 | 1 | 14 |
| noise | f_code0_hz | 630.31 | 819.6 | 964.12 | 536.04 |
| noise | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.3 |
| noise | f_search | 630.31..1203.5 | 819.6..1558.6 | 964.12..1820 | 536.04..1032.3 |
| noise | gain_low | -0.13845..-0.050264 | -0.022353..0.08038 | -0.17147..-0.079068 | 0.013877..0.11166 |
| noise | idd_corner_temp_na | 431.94 | 498.54 | 381.88 | 551.15 |
| noise | idd_na | 432.59 | 496.26 | 381.14 | 554.56 |
| noise | idd_search_na | 473.72 | 435.04 | 418.76 | 479.95 |
| noise | out_uvrms | 165.73 | 198.03 | 182.93 | 182.29 |
| ota | bench_idd_na | 226.64 | 333.45 | 289.61 | 267.72 |
| ota | cin_ff | 328.96 | 339.87 | 330.3 | 338.6 |
| ota | cin_g1_ff | 308.47 | 327.06 | 318.66 | 316.22 |
| ota | g1_g3_db | -0.25264 | 0.20576 | 0.085518 | -0.14696 |
| ota | g1_ns | 32.432 | 37.671 | 41.614 | 29.842 |
| ota | g_ns | 33.389 | 36.789 | 41.207 | 30.352 |
| ota | gout_ns | 0.12142 | 0.20776 | 0.17777 | 0.16764 |
| ota | idd_na | 56.051 | 80.409 | 71.637 | 64.506 |
| ota | vout_cm_g1_mv | 391.84 | 390.51 | 388.22 | 394.28 |
| ota | vout_cm_g3_mv | 395.84 | 395.3 | 392.32 | 398.83 |
| ota | vs_g1_mv | 420.04 | 289.42 | 409.93 | 298.71 |
| ota | vs_g3_mv | 379.6 | 265.43 | 386.63 | 257.57 |
| ota | vsd1_mv | 281.99 | 130.05 | 283.57 | 129.92 |
| ota | vsd2_mv | 281.99 | 130.05 | 283.57 | 129.92 |
| ota | vsd_mv | 281.99 | 130.05 | 283.57 | 129.92 |
| ota_cell | g_ns | 33.4 | 0.00025164 | 41.229 | 30.425 |
| ota_cell | vout_cm_mv | 395.83 | 1.5279 | 392.31 | 398.81 |
| ota_cell | vs_mv | 379.61 | 34.598 | 386.65 | 257.67 |
| ota_cell | vsd_mv | 282 | 32.356 | 283.57 | 129.93 |
| startup | code | 11 | 5 | 1 | 14 |
| startup | f_code0_hz | 630.33 | 819.59 | 964.1 | 536.08 |
| startup | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.4 |
| startup | f_search | 630.33..1203.5 | 819.59..1558.6 | 964.1..1820 | 536.07..1032.4 |
| startup | final_gain | 0.97045 | 1.0422 | 1.0131 | 0.99963 |
| startup | gain_low | -0.1385..-0.050296 | -0.022286..0.080396 | -0.17149..-0.078834 | 0.013799..0.11175 |
| startup | idd_corner_temp_na | 431.94 | 498.54 | 381.87 | 551.14 |
| startup | idd_end | -4.326e-07 | -4.9629e-07 | -3.8116e-07 | -5.5459e-07 |
| startup | idd_end_na | 432.6 | 496.29 | 381.16 | 554.59 |
| startup | idd_final_pct | 0.0018493 | 0.003486 | 2.6235e-05 | 0.0030294 |
| startup | idd_op_na | 432.59 | 496.27 | 381.16 | 554.57 |
| startup | idd_search_na | 473.71 | 435.05 | 418.76 | 479.97 |
| startup | settle_ms | 2.3803 | 2.1941 | 2.5305 | 2.1599 |
| startup ten=11m tramp=10m | code | 11 | 5 | 1 | 14 |
| startup ten=11m tramp=10m | f_code0_hz | 630.33 | 819.59 | 964.1 | 536.08 |
| startup ten=11m tramp=10m | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.4 |
| startup ten=11m tramp=10m | f_search | 630.33..1203.5 | 819.59..1558.6 | 964.1..1820 | 536.07..1032.4 |
| startup ten=11m tramp=10m | final_gain | 0.97045 | 1.0422 | 1.0131 | 0.99962 |
| startup ten=11m tramp=10m | gain_low | -0.1385..-0.050296 | -0.022286..0.080396 | -0.17149..-0.078834 | 0.013799..0.11175 |
| startup ten=11m tramp=10m | idd_corner_temp_na | 431.94 | 498.54 | 381.87 | 551.14 |
| startup ten=11m tramp=10m | idd_end | -4.326e-07 | -4.9629e-07 | -3.8116e-07 | -5.5459e-07 |
| startup ten=11m tramp=10m | idd_end_na | 432.6 | 496.29 | 381.16 | 554.59 |
| startup ten=11m tramp=10m | idd_final_pct | 0.0018262 | 0.0036673 | 0.00020988 | 0.0032458 |
| startup ten=11m tramp=10m | idd_op_na | 432.59 | 496.27 | 381.16 | 554.57 |
| startup ten=11m tramp=10m | idd_search_na | 473.71 | 435.05 | 418.76 | 479.97 |
| startup ten=11m tramp=10m | settle_ms | 12.367 | 12.192 | 12.529 | 12.158 |
| startup ten=5m tramp=10m | code | 11 | 5 | 1 | 14 |
| startup ten=5m tramp=10m | f_code0_hz | 630.33 | 819.59 | 964.1 | 536.08 |
| startup ten=5m tramp=10m | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.4 |
| startup ten=5m tramp=10m | f_search | 630.33..1203.5 | 819.59..1558.6 | 964.1..1820 | 536.07..1032.4 |
| startup ten=5m tramp=10m | final_gain | 0.97046 | 1.0422 | 1.0131 | 0.99963 |
| startup ten=5m tramp=10m | gain_low | -0.1385..-0.050296 | -0.022286..0.080396 | -0.17149..-0.078834 | 0.013799..0.11175 |
| startup ten=5m tramp=10m | idd_corner_temp_na | 431.94 | 498.54 | 381.87 | 551.14 |
| startup ten=5m tramp=10m | idd_end | -4.326e-07 | -4.9629e-07 | -3.8116e-07 | -5.5459e-07 |
| startup ten=5m tramp=10m | idd_end_na | 432.6 | 496.29 | 381.16 | 554.59 |
| startup ten=5m tramp=10m | idd_final_pct | 0.001988 | 0.0034658 | 2.6235e-05 | 0.0031376 |
| startup ten=5m tramp=10m | idd_op_na | 432.59 | 496.27 | 381.16 | 554.57 |
| startup ten=5m tramp=10m | idd_search_na | 473.71 | 435.05 | 418.76 | 479.97 |
| startup ten=5m tramp=10m | settle_ms | 9.8577 | 9.8917 | 9.8626 | 9.8908 |
| startup tramp=10m | code | 11 | 5 | 1 | 14 |
| startup tramp=10m | f_code0_hz | 630.33 | 819.59 | 964.1 | 536.08 |
| startup tramp=10m | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.4 |
| startup tramp=10m | f_search | 630.33..1203.5 | 819.59..1558.6 | 964.1..1820 | 536.07..1032.4 |
| startup tramp=10m | final_gain | 0.97045 | 1.0422 | 1.0131 | 0.99963 |
| startup tramp=10m | gain_low | -0.1385..-0.050296 | -0.022286..0.080396 | -0.17149..-0.078834 | 0.013799..0.11175 |
| startup tramp=10m | idd_corner_temp_na | 431.94 | 498.54 | 381.87 | 551.14 |
| startup tramp=10m | idd_end | -4.326e-07 | -4.9629e-07 | -3.8116e-07 | -5.5459e-07 |
| startup tramp=10m | idd_end_na | 432.6 | 496.29 | 381.16 | 554.59 |
| startup tramp=10m | idd_final_pct | 0.0018493 | 0.0036875 | 0.00018365 | 0.0030113 |
| startup tramp=10m | idd_op_na | 432.59 | 496.27 | 381.16 | 554.57 |
| startup tramp=10m | idd_search_na | 473.71 | 435.05 | 418.76 | 479.97 |
| startup tramp=10m | settle_ms | 11.37 | 11.195 | 11.53 | 11.16 |
| startup tramp=10u | code | 11 | 5 | 1 | 14 |
| startup tramp=10u | f_code0_hz | 630.33 | 819.59 | 964.1 | 536.08 |
| startup tramp=10u | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.4 |
| startup tramp=10u | f_search | 630.33..1203.5 | 819.59..1558.6 | 964.1..1820 | 536.07..1032.4 |
| startup tramp=10u | final_gain | 0.97046 | 1.0422 | 1.0131 | 0.99962 |
| startup tramp=10u | gain_low | -0.1385..-0.050296 | -0.022286..0.080396 | -0.17149..-0.078834 | 0.013799..0.11175 |
| startup tramp=10u | idd_corner_temp_na | 431.94 | 498.54 | 381.87 | 551.14 |
| startup tramp=10u | idd_end | -4.326e-07 | -4.9629e-07 | -3.8116e-07 | -5.5459e-07 |
| startup tramp=10u | idd_end_na | 432.6 | 496.29 | 381.16 | 554.59 |
| startup tramp=10u | idd_final_pct | 0.0018725 | 0.0037479 | 2.6235e-05 | 0.0029753 |
| startup tramp=10u | idd_op_na | 432.59 | 496.27 | 381.16 | 554.57 |
| startup tramp=10u | idd_search_na | 473.71 | 435.05 | 418.76 | 479.97 |
| startup tramp=10u | settle_ms | 1.3956 | 1.1986 | 1.5495 | 1.1656 |
| trim temp=27 | code | 11 | 5 | 1 | 14 |
| trim temp=27 | drift_pct | 2.9354 | 0.64158 | 2.8724 | 0.89555 |
| trim temp=27 | f3db_0c_hz | 1002.5 | 1013.8 | 992.4 | 986.78 |
| trim temp=27 | f3db_108_hz | 1018.4 | 1020.3 | 1010.2 | 989 |
| trim temp=27 | f3db_120_hz | 1019.3 | 1022.8 | 1011.1 | 991.6 |
| trim temp=27 | f3db_132_hz | 1020 | 1025.8 | 1011.9 | 994.97 |
| trim temp=27 | f3db_27c_hz | 1020 | 1020.3 | 1010.2 | 994.97 |
| trim temp=27 | f3db_70c_hz | 1050 | 1026.1 | 1039.2 | 1003.9 |
| trim temp=27 | f3db_hz | 1020 | 1025.8 | 1011.9 | 989 |
| trim temp=27 | f_code0_hz | 630.31 | 819.6 | 964.12 | 536.04 |
| trim temp=27 | f_code15_hz | 1203.5 | 1558.6 | 1820 | 1032.3 |
| trim temp=27 | f_search | 630.31..1203.5 | 819.6..1558.6 | 964.12..1820 | 536.04..1032.3 |
| trim temp=27 | gain_low | -0.13845..-0.050264 | -0.022353..0.08038 | -0.17147..-0.079068 | 0.013877..0.11166 |
| trim temp=27 | idd_0c_na | 432.59 | 399.35 | 381.14 | 443.19 |
| trim temp=27 | idd_27c_na | 474.34 | 433.7 | 418.09 | 481.98 |
| trim temp=27 | idd_70c_na | 541.71 | 496.26 | 477.05 | 554.56 |
| trim temp=27 | idd_corner_temp_na | 473.72 | 435.04 | 418.76 | 479.95 |
| trim temp=27 | idd_search_na | 473.72 | 435.04 | 418.76 | 479.95 |
| trimleak | fine_pct | 0.0030179 | 0.68713 | 0.0024017 | 0.86643 |
| trimleak | i_code0_na | 8.887 | 13.061 | 11.36 | 10.548 |
| trimleak | i_unit_na | 0.46811 | 0.64707 | 0.5983 | 0.50102 |
| trimleak | leak_unit_pct | 0.0043841 | 0.68713 | 0.0035007 | 0.86643 |
| trimleak | trim2_pct | 0.0043841 | 0.52862 | 0.0035007 | 0.66021 |
| trimleak | trim3_pct | 0.0026881 | 0.62659 | 0.0021397 | 0.78416 |
