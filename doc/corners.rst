Corners, mismatch and crossings
===============================

This file is written by ``make corners`` (``python3 -m firdac.corners``) and is not edited by hand.
It records the runs made on commit 249540e with uncommitted changes. Each section gives the signoff sim command,
its exit status, the figures that the benches printed and the rows as signoff judged them.
A failing run is recorded as it came out.

Whole modulator at +0.5 FS, slow and fast corners
-------------------------------------------------

Command: ``signoff sim signoff/firdac.toml modulator --corner slow_cold,fast_hot --samples 0 --out build/corners/modulator_corners -j 8 --at vin=0.5``

Exit status: 0

::

   modulator slow_cold vin=0.5: mean_error_fs=0.00048077, mean_fs=0.49952, power_uw=289.04, y1_peak_v=0.0501, y2_peak_v=0.25369, y1_settle_clock=24
   modulator fast_hot vin=0.5: mean_error_fs=0.00096154, mean_fs=0.49904, power_uw=383.81, y1_peak_v=0.066562, y2_peak_v=0.33964, y1_settle_clock=27
   row mean_pos, met on the schematic: 0.000961538 FS (at most 0.03) at fast_hot vin=0.5; 2 values from 0.00048077 to 0.00096154
   row mean_neg, met on the schematic: 0.000961538 FS (at most 0.03) at fast_hot vin=0.5; 2 values from 0.00048077 to 0.00096154
   row power, met on the schematic: 383.811 uW (at most 600) at fast_hot vin=0.5; 2 values from 289.04 to 383.81
   row y1_settle, met on the schematic: 27 (at most 32) at fast_hot vin=0.5; 2 values from 24 to 27
   row y2_peak, met on the schematic: 0.339638 V (at most 0.36) at fast_hot vin=0.5; 2 values from 0.25369 to 0.33964
   Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, bias, comparator, comp_dac and 4 more; runs in build/corners/modulator_corners/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - \
     - bitstream mean - input\
     - at +0.5 FS from reset, triangular window over the last 128 of 160 clocks, transistors
     - at most 0.03
     - 0.00096154
     - FS
     - fast_hot vin=0.5
     - 0.00048077
     - 0.00096154
     - met on the schematic
   * - \
     - bitstream mean - input\
     - at -0.5 FS from reset, same window, transistors
     - at most 0.03
     - 0.00096154
     - FS
     - fast_hot vin=0.5
     - 0.00048077
     - 0.00096154
     - met on the schematic
   * - vdd, vrefp and vrefn sources and the bias current, averaged over the last 128 clocks, transistors
     - at most 600
     - 383.81
     - uW
     - fast_hot vin=0.5
     - 289.04
     - 383.81
     - met on the schematic
   * - first clock after the reset release from which y1 stays within its 0.15 V band; the mean window opens at clock 33
     - at most 32
     - 27
     -  
     - fast_hot vin=0.5
     - 24
     - 27
     - met on the schematic
   * - largest differential y2 in the mean window at +0.5 FS, 80 % of the 0.45 V OTA2 range that int2_range and int2_range_crossed hold
     - at most 0.36
     - 0.33964
     - V
     - fast_hot vin=0.5
     - 0.25369
     - 0.33964
     - met on the schematic

Whole modulator at +0.5 FS, typical, nominal and three fixed mismatch seeds
---------------------------------------------------------------------------

Command: ``signoff sim benches/crossings.toml modulator --corner typ --samples 3 --out build/corners/modulator_mismatch -j 8 --at vin=0.5``

Exit status: 0

::

   modulator typ vin=0.5: mean_error_fs=0.00048077, mean_fs=0.49952, power_uw=333.62, y1_peak_v=0.069253, y2_peak_v=0.3063, y1_settle_clock=25
   modulator typ vin=0.5 mismatch: mean_error_fs=0.00048077..0.0019231(sigma 0.000833), mean_fs=0.49808..0.49952(sigma 0.000833), power_uw=325.71..336.44(sigma 5.39), y1_peak_v=0.048694..0.074036(sigma 0.0136), y2_peak_v=0.28114..0.30089(sigma 0.00999), y1_settle_clock=25..26(sigma 0.577)
   row mean_pos, met on the schematic: 0.000480769 FS (at most 0.03) at typ vin=0.5
   row mean_neg, met on the schematic: 0.000480769 FS (at most 0.03) at typ vin=0.5
   row power, met on the schematic: 333.622 uW (at most 600) at typ vin=0.5
   row y1_settle, met on the schematic: 25 (at most 32) at typ vin=0.5
   row y2_peak, met on the schematic: 0.3063 V (at most 0.36) at typ vin=0.5
   row mean_pos_mismatch, met on the schematic: 0.00192308 FS (at most 0.03) at typ vin=0.5 sample 1; 3 values from 0.00048077 to 0.0019231
   Not a sign-off. Schematic of sg13g2_buf_4, sg13g2_buf_1, bias, comparator, comp_dac and 4 more; runs in build/corners/modulator_mismatch/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - \
     - bitstream mean - input\
     - at +0.5 FS from reset, triangular window over the last 128 of 160 clocks, transistors
     - at most 0.03
     - 0.00048077
     - FS
     - typ vin=0.5
     - 0.00048077
     - 0.00048077
     - met on the schematic
   * - \
     - bitstream mean - input\
     - at -0.5 FS from reset, same window, transistors
     - at most 0.03
     - 0.00048077
     - FS
     - typ vin=0.5
     - 0.00048077
     - 0.00048077
     - met on the schematic
   * - vdd, vrefp and vrefn sources and the bias current, averaged over the last 128 clocks, transistors
     - at most 600
     - 333.62
     - uW
     - typ vin=0.5
     - 333.62
     - 333.62
     - met on the schematic
   * - first clock after the reset release from which y1 stays within its 0.15 V band; the mean window opens at clock 33
     - at most 32
     - 25
     -  
     - typ vin=0.5
     - 25
     - 25
     - met on the schematic
   * - largest differential y2 in the mean window at +0.5 FS, 80 % of the 0.45 V OTA2 range that int2_range and int2_range_crossed hold
     - at most 0.36
     - 0.3063
     - V
     - typ vin=0.5
     - 0.3063
     - 0.3063
     - met on the schematic
   * - \
     - bitstream mean - input\
     - at +0.5 FS from reset under mismatch, transistors
     - at most 0.03
     - 0.0019231
     - FS
     - typ vin=0.5 sample 1
     - 0.00048077
     - 0.0019231
     - met on the schematic

Block benches at the sign-off corners
-------------------------------------

Command: ``signoff sim signoff/firdac.toml int1_loop int2_loop int1_noise comparator bias comp_dac shift_register --corner typ,slow_cold,fast_hot --samples 0 --out build/corners/blocks -j 8``

Exit status: 0

::

   int1_loop typ: supply_a=-0.00014123, ugb_hz=3.1385e+07, phase_diff=-109.36, ugb_cm_hz=2.4682e+06, phase_cm=-116.98, dc_gain_db=81.984, pm_diff_deg=70.636, pm_cm_deg=63.023, ugb_mhz=31.385, ugb_cm_mhz=2.4682, out_range_v=0.79993, supply_ua=141.23
   int1_loop slow_cold: supply_a=-0.0001389, ugb_hz=4.6553e+07, phase_diff=-108.44, ugb_cm_hz=2.7688e+06, phase_cm=-112.15, dc_gain_db=83.978, pm_diff_deg=71.563, pm_cm_deg=67.846, ugb_mhz=46.553, ugb_cm_mhz=2.7688, out_range_v=0.64995, supply_ua=138.9
   int1_loop fast_hot: supply_a=-0.00014434, ugb_hz=2.3221e+07, phase_diff=-117.03, ugb_cm_hz=2.182e+06, phase_cm=-121.51, dc_gain_db=76.25, pm_diff_deg=62.967, pm_cm_deg=58.495, ugb_mhz=23.221, ugb_cm_mhz=2.182, out_range_v=0.73488, supply_ua=144.34
   int2_loop typ: supply_a=-8.215e-05, ugb_hz=3.1382e+07, phase_diff=-94.63, ugb_cm_hz=4.4953e+06, phase_cm=-106.12, dc_gain_db=79.138, pm_diff_deg=85.37, pm_cm_deg=73.875, ugb_mhz=31.382, ugb_cm_mhz=4.4953, out_range_v=0.7849, supply_ua=82.15
   int2_loop slow_cold: supply_a=-8.0293e-05, ugb_hz=4.4033e+07, phase_diff=-89.951, ugb_cm_hz=5.2541e+06, phase_cm=-101.98, dc_gain_db=81.148, pm_diff_deg=90.049, pm_cm_deg=78.023, ugb_mhz=44.033, ugb_cm_mhz=5.2541, out_range_v=0.61994, supply_ua=80.293
   int2_loop fast_hot: supply_a=-8.4485e-05, ugb_hz=2.3759e+07, phase_diff=-102.05, ugb_cm_hz=3.5988e+06, phase_cm=-110.45, dc_gain_db=71.031, pm_diff_deg=77.948, pm_cm_deg=69.552, ugb_mhz=23.759, ugb_cm_mhz=3.5988, out_range_v=0.76477, supply_ua=84.484
   int1_noise typ: noise_uvrms=12.987, resistor_noise_ok=1
   int1_noise slow_cold: noise_uvrms=11.674, resistor_noise_ok=1
   int1_noise fast_hot: noise_uvrms=14.875, resistor_noise_ok=1
   comparator typ: level_d=2.2757e-07..1.2, level_dn=8.1357e-07..1.2, delay_d=1.0481e-09..1.159e-09, delay_dn=1.0482e-09..1.1591e-09, delay_ns=1.1591, decision_ok=1
   comparator slow_cold: level_d=2.335e-08..1.08, level_dn=2.3362e-08..1.08, delay_d=1.4686e-09..1.6523e-09, delay_dn=1.4686e-09..1.6523e-09, delay_ns=1.6523, decision_ok=1
   comparator fast_hot: level_d=5.656e-05..1.32, level_dn=5.9154e-05..1.32, delay_d=9.7086e-10..1.0514e-09, delay_dn=9.7054e-10..1.0516e-09, delay_ns=1.0516, decision_ok=1
   bias typ: ib1_avg=1.0086e-05, ib2_avg=1.0086e-05, supply_avg=-4.6076e-05, out1_min=1.0079e-05, out1_max=1.0087e-05, out1_avg=1.0084e-05, out2_min=1.0079e-05, out2_max=1.0087e-05, out2_avg=1.0084e-05, ib1_ua=10.086, ib2_ua=10.086, ib_spread_pct=0.078937, idd_ua=15.903, cascode_margin_mv=110.32
   bias slow_cold: ib1_avg=9.8483e-06, ib2_avg=9.8483e-06, supply_avg=-4.485e-05, out1_min=9.8407e-06, out1_max=9.8491e-06, out1_avg=9.8459e-06, out2_min=9.8407e-06, out2_max=9.8491e-06, out2_avg=9.8459e-06, ib1_ua=9.8483, ib2_ua=9.8483, ib_spread_pct=0.085812, idd_ua=15.153, cascode_margin_mv=102.83
   bias fast_hot: ib1_avg=1.0364e-05, ib2_avg=1.0364e-05, supply_avg=-4.7344e-05, out1_min=1.035e-05, out1_max=1.0363e-05, out1_avg=1.036e-05, out2_min=1.035e-05, out2_max=1.0363e-05, out2_avg=1.036e-05, ib1_ua=10.364, ib2_ua=10.364, ib_spread_pct=0.12742, idd_ua=16.617, cascode_margin_mv=84.246
   comp_dac typ: comp_weight_ratio_max_err_pct=0.0075665, cd_ff=497.02, comp_weight0_ua=13.478, comp_delay0_ns=0.6193, comp_weight1_ua=3.2219, comp_delay1_ns=7.3031, comp_weight2_ua=3.0604, comp_delay2_ns=8.086, comp_weight3_ua=2.5773, comp_delay3_ns=11.37, comp_weight4_ua=2.4161, comp_delay4_ns=12.926, comp_weight5_ua=1.933, comp_delay5_ns=20.148, comp_weight6_ua=1.7718, comp_delay6_ns=23.963, comp_weight7_ua=1.2882, comp_delay7_ns=45.246, comp_weight8_ua=1.1275, comp_delay8_ns=59.028, comp_weight9_ua=0.64438, comp_delay9_ns=189.58, comp_weight10_ua=0.48324, comp_delay10_ns=336.92, cd_delay_ns=25.532
   comp_dac slow_cold: comp_weight_ratio_max_err_pct=0.14667, cd_ff=546.31, comp_weight0_ua=12.354, comp_delay0_ns=0.8768, comp_weight1_ua=2.9564, comp_delay1_ns=7.9814, comp_weight2_ua=2.8083, comp_delay2_ns=8.8351, comp_weight3_ua=2.3651, comp_delay3_ns=12.416, comp_weight4_ua=2.2172, comp_delay4_ns=14.112, comp_weight5_ua=1.774, comp_delay5_ns=21.985, comp_weight6_ua=1.6261, comp_delay6_ns=26.144, comp_weight7_ua=1.1823, comp_delay7_ns=49.341, comp_weight8_ua=1.0349, comp_delay8_ns=64.362, comp_weight9_ua=0.59144, comp_delay9_ns=206.6, comp_weight10_ua=0.44354, comp_delay10_ns=367.13, cd_delay_ns=30.5
   comp_dac fast_hot: comp_weight_ratio_max_err_pct=0.028646, cd_ff=447.78, comp_weight0_ua=14.681, comp_delay0_ns=0.4906, comp_weight1_ua=3.5083, comp_delay1_ns=6.6971, comp_weight2_ua=3.3324, comp_delay2_ns=7.416, comp_weight3_ua=2.8063, comp_delay3_ns=10.432, comp_weight4_ua=2.6309, comp_delay4_ns=11.86, comp_weight5_ua=2.1048, comp_delay5_ns=18.492, comp_weight6_ua=1.9293, comp_delay6_ns=21.995, comp_weight7_ua=1.4027, comp_delay7_ns=41.54, comp_weight8_ua=1.2277, comp_delay8_ns=54.197, comp_weight9_ua=0.70161, comp_delay9_ns=174.1, comp_weight10_ua=0.52615, comp_delay10_ns=309.42, cd_delay_ns=21.188
   int1_loop typ temp=125 vdd=1.08: supply_a=-0.00014566, ugb_hz=2.0841e+07, phase_diff=-110.43, ugb_cm_hz=1.9375e+06, phase_cm=-119.09, dc_gain_db=72.938, pm_diff_deg=69.569, pm_cm_deg=60.909, ugb_mhz=20.841, ugb_cm_mhz=1.9375, out_range_v=0.53987, supply_ua=145.66
   int1_loop slow_cold temp=125 vdd=1.08: supply_a=-0.00014366, ugb_hz=1.966e+07, phase_diff=-105.24, ugb_cm_hz=1.7669e+06, phase_cm=-117.42, dc_gain_db=71.056, pm_diff_deg=74.758, pm_cm_deg=62.585, ugb_mhz=19.66, ugb_cm_mhz=1.7669, out_range_v=0.53484, supply_ua=143.66
   int1_loop fast_hot temp=125 vdd=1.08: supply_a=-0.00014781, ugb_hz=2.2217e+07, phase_diff=-116.22, ugb_cm_hz=2.1387e+06, phase_cm=-121.6, dc_gain_db=73.125, pm_diff_deg=63.781, pm_cm_deg=58.404, ugb_mhz=22.217, ugb_cm_mhz=2.1387, out_range_v=0.55487, supply_ua=147.81
   int2_loop typ temp=125 vdd=1.08: supply_a=-8.4236e-05, ugb_hz=2.1786e+07, phase_diff=-97.85, ugb_cm_hz=3.2483e+06, phase_cm=-108.65, dc_gain_db=71.745, pm_diff_deg=82.15, pm_cm_deg=71.349, ugb_mhz=21.786, ugb_cm_mhz=3.2483, out_range_v=0.53485, supply_ua=84.237
   int2_loop slow_cold temp=125 vdd=1.08: supply_a=-8.2933e-05, ugb_hz=2.044e+07, phase_diff=-94.307, ugb_cm_hz=3.035e+06, phase_cm=-106.88, dc_gain_db=72.777, pm_diff_deg=85.693, pm_cm_deg=73.125, ugb_mhz=20.44, ugb_cm_mhz=3.035, out_range_v=0.52987, supply_ua=82.933
   int2_loop fast_hot temp=125 vdd=1.08: supply_a=-8.5688e-05, ugb_hz=2.3436e+07, phase_diff=-101.78, ugb_cm_hz=3.4669e+06, phase_cm=-110.8, dc_gain_db=69.015, pm_diff_deg=78.222, pm_cm_deg=69.202, ugb_mhz=23.436, ugb_cm_mhz=3.4669, out_range_v=0.53979, supply_ua=85.688
   bias typ temp=125 vdd=1.08: ib1_avg=1.0225e-05, ib2_avg=1.0225e-05, supply_avg=-4.6312e-05, out1_min=1.0214e-05, out1_max=1.0225e-05, out1_avg=1.0222e-05, out2_min=1.0214e-05, out2_max=1.0225e-05, out2_avg=1.0222e-05, ib1_ua=10.225, ib2_ua=10.225, ib_spread_pct=0.10213, idd_ua=15.862, cascode_margin_mv=90.005
   bias slow_cold temp=125 vdd=1.08: ib1_avg=1.0163e-05, ib2_avg=1.0163e-05, supply_avg=-4.5917e-05, out1_min=1.0152e-05, out1_max=1.0163e-05, out1_avg=1.016e-05, out2_min=1.0152e-05, out2_max=1.0163e-05, out2_avg=1.016e-05, ib1_ua=10.163, ib2_ua=10.163, ib_spread_pct=0.10748, idd_ua=15.592, cascode_margin_mv=94.991
   bias fast_hot temp=125 vdd=1.08: ib1_avg=1.0305e-05, ib2_avg=1.0305e-05, supply_avg=-4.6762e-05, out1_min=1.0295e-05, out1_max=1.0305e-05, out1_avg=1.0302e-05, out2_min=1.0295e-05, out2_max=1.0305e-05, out2_avg=1.0302e-05, ib1_ua=10.305, ib2_ua=10.305, ib_spread_pct=0.097361, idd_ua=16.151, cascode_margin_mv=77.07
   comp_dac typ temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.11657, cd_ff=497.21, comp_weight0_ua=13.193, comp_delay0_ns=0.7127, comp_weight1_ua=3.1566, comp_delay1_ns=7.4547, comp_weight2_ua=2.9984, comp_delay2_ns=8.254, comp_weight3_ua=2.5251, comp_delay3_ns=11.607, comp_weight4_ua=2.3673, comp_delay4_ns=13.195, comp_weight5_ua=1.894, comp_delay5_ns=20.567, comp_weight6_ua=1.7361, comp_delay6_ns=24.461, comp_weight7_ua=1.2623, comp_delay7_ns=46.184, comp_weight8_ua=1.1048, comp_delay8_ns=60.251, comp_weight9_ua=0.63143, comp_delay9_ns=193.48, comp_weight10_ua=0.47353, comp_delay10_ns=343.85, cd_delay_ns=26.061
   comp_dac slow_cold temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.1851, cd_ff=546.64, comp_weight0_ua=11.986, comp_delay0_ns=0.9239, comp_weight1_ua=2.8694, comp_delay1_ns=8.2102, comp_weight2_ua=2.7256, comp_delay2_ns=9.0898, comp_weight3_ua=2.2954, comp_delay3_ns=12.779, comp_weight4_ua=2.1519, comp_delay4_ns=14.527, comp_weight5_ua=1.7217, comp_delay5_ns=22.637, comp_weight6_ua=1.5782, comp_delay6_ns=26.922, comp_weight7_ua=1.1475, comp_delay7_ns=50.822, comp_weight8_ua=1.0044, comp_delay8_ns=66.298, comp_weight9_ua=0.57402, comp_delay9_ns=212.85, comp_weight10_ua=0.43048, comp_delay10_ns=378.26, cd_delay_ns=31.437
   comp_dac fast_hot temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.05097, cd_ff=447.76, comp_weight0_ua=14.668, comp_delay0_ns=0.5399, comp_weight1_ua=3.5076, comp_delay1_ns=6.7031, comp_weight2_ua=3.3318, comp_delay2_ns=7.4223, comp_weight3_ua=2.8059, comp_delay3_ns=10.439, comp_weight4_ua=2.6305, comp_delay4_ns=11.868, comp_weight5_ua=2.1045, comp_delay5_ns=18.501, comp_weight6_ua=1.929, comp_delay6_ns=22.006, comp_weight7_ua=1.4026, comp_delay7_ns=41.554, comp_weight8_ua=1.2276, comp_delay8_ns=54.213, comp_weight9_ua=0.70158, comp_delay9_ns=174.12, comp_weight10_ua=0.52614, comp_delay10_ns=309.45, cd_delay_ns=21.188
   shift_register typ: delay_q=3.2987e-10..3.3732e-10, delay_qn=3.2987e-10..3.3732e-10, sr_errors=0, clk_to_q_ns=0.33732
   shift_register slow_cold: delay_q=3.8156e-10..3.9138e-10, delay_qn=3.8156e-10..3.9133e-10, sr_errors=0, clk_to_q_ns=0.39138
   shift_register fast_hot: delay_q=3.0059e-10..3.0657e-10, delay_qn=3.0059e-10..3.0655e-10, sr_errors=0, clk_to_q_ns=0.30657
   row ota1_gain, met: 76.2504 dB (at least 60) at fast_hot; 3 values from 76.25 to 83.978
   row int1_pm_diff, met: 62.9674 deg (at least 55) at fast_hot; 3 values from 62.967 to 71.563
   row int1_pm_cm, met: 58.4945 deg (at least 45) at fast_hot; 3 values from 58.495 to 67.846
   row int2_pm_diff, met: 77.9484 deg (at least 55) at fast_hot; 3 values from 77.948 to 90.049
   row int2_pm_cm, met: 69.5522 deg (at least 45) at fast_hot; 3 values from 69.552 to 78.023
   row inband_noise, met on the schematic: 14.8752 uVrms (at most 15) at fast_hot; 3 values from 11.674 to 14.875
   row comparator_delay, met on the schematic: 1.65228 ns (at most 10) at slow_cold; 3 values from 1.0516 to 1.6523
   row bias_outputs, met on the schematic: 0.127416 % (at most 5) at fast_hot; 3 values from 0.078937 to 0.12742
   row comp_weights, met on the schematic: 0.146672 % (at most 1) at slow_cold; 3 values from 0.0075665 to 0.14667
   row ota1_gain_crossed, met: 71.0561 dB (at least 60) at slow_cold temp=125 vdd=1.08; 3 values from 71.056 to 73.125
   row int1_pm_diff_crossed, met: 63.7806 deg (at least 55) at fast_hot temp=125 vdd=1.08; 3 values from 63.781 to 74.758
   row int1_pm_cm_crossed, met: 58.4041 deg (at least 45) at fast_hot temp=125 vdd=1.08; 3 values from 58.404 to 62.585
   row int1_range, met: 0.649955 V (at least 0.45) at slow_cold; 3 values from 0.64995 to 0.79993
   row int1_range_crossed, met: 0.534836 V (at least 0.45) at slow_cold temp=125 vdd=1.08; 3 values from 0.53484 to 0.55487
   row int2_gain, met: 71.0314 dB (at least 60) at fast_hot; 3 values from 71.031 to 81.148
   row int2_gain_crossed, met: 69.0149 dB (at least 60) at fast_hot temp=125 vdd=1.08; 3 values from 69.015 to 72.777
   row int2_pm_diff_crossed, met: 78.222 deg (at least 55) at fast_hot temp=125 vdd=1.08; 3 values from 78.222 to 85.693
   row int2_pm_cm_crossed, met: 69.202 deg (at least 45) at fast_hot temp=125 vdd=1.08; 3 values from 69.202 to 73.125
   row int2_range, met: 0.61994 V (at least 0.45) at slow_cold; 3 values from 0.61994 to 0.7849
   row int2_range_crossed, met: 0.529867 V (at least 0.45) at slow_cold temp=125 vdd=1.08; 3 values from 0.52987 to 0.53979
   row bias_saturation, met on the schematic: 84.2458 mV (at least 50) at fast_hot; 3 values from 84.246 to 110.32
   row bias_saturation_crossed, met on the schematic: 77.0703 mV (at least 50) at fast_hot temp=125 vdd=1.08; 3 values from 77.07 to 94.991
   row comp_weights_crossed, met on the schematic: 0.185103 % (at most 1) at slow_cold temp=125 vdd=1.08; 3 values from 0.05097 to 0.1851
   row shift_register_cosim, met on the schematic: 0 (at most 0) at typ; 3 values from 0 to 0
   row noise_resistors, met on the schematic: 1 (at least 1) at typ; 3 values from 1 to 1
   Not a sign-off. Schematic of ota, sg13g2_buf_2, comparator, bias, comp_dac; runs in build/corners/blocks/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - first-integrator OTA differential DC gain with its integrator load
     - at least 60
     - 76.25
     - dB
     - fast_hot
     - 76.25
     - 83.978
     - met
   * - first integrator, differential loop in its feedback network
     - at least 55
     - 62.967
     - deg
     - fast_hot
     - 62.967
     - 71.563
     - met
   * - first integrator, common-mode feedback loop
     - at least 45
     - 58.495
     - deg
     - fast_hot
     - 58.495
     - 67.846
     - met
   * - second integrator, differential loop in its feedback network
     - at least 55
     - 77.948
     - deg
     - fast_hot
     - 77.948
     - 90.049
     - met
   * - second integrator, common-mode feedback loop
     - at least 45
     - 69.552
     - deg
     - fast_hot
     - 69.552
     - 78.023
     - met
   * - input-referred noise from 1 Hz to 24 kHz, an estimate from .noise of the first integrator with its resistors
     - at most 15
     - 14.875
     - uVrms
     - fast_hot
     - 11.674
     - 14.875
     - met on the schematic (stretch)
   * - rising clock to a resolved SR latch output at 1 mV overdrive, which leaves 70 ns to the falling edge
     - at most 10
     - 1.6523
     - ns
     - slow_cold
     - 1.0516
     - 1.6523
     - met on the schematic
   * - largest change of a bias output current over its compliance range, 0.3 V to vdd - 0.35 V
     - at most 5
     - 0.12742
     - %
     - fast_hot
     - 0.078937
     - 0.12742
     - met on the schematic
   * - largest error of a compensating tap's weight, relative to tap 0, against the loop script's ratio
     - at most 1
     - 0.14667
     - %
     - slow_cold
     - 0.0075665
     - 0.14667
     - met on the schematic
   * - first-integrator OTA DC gain with its integrator load at ss and ff, 1.08 V, 125 C
     - at least 60
     - 71.056
     - dB
     - slow_cold temp=125 vdd=1.08
     - 71.056
     - 73.125
     - met
   * - first integrator, differential loop at ss and ff, 1.08 V, 125 C
     - at least 55
     - 63.781
     - deg
     - fast_hot temp=125 vdd=1.08
     - 63.781
     - 74.758
     - met
   * - first integrator, common-mode loop at ss and ff, 1.08 V, 125 C
     - at least 45
     - 58.404
     - deg
     - fast_hot temp=125 vdd=1.08
     - 58.404
     - 62.585
     - met
   * - OTA1 linear differential output range, where y1 stays within 0.1 V
     - at least 0.45
     - 0.64995
     - V
     - slow_cold
     - 0.64995
     - 0.79993
     - met
   * - OTA1 linear differential output range at ss and ff, 1.08 V, 125 C
     - at least 0.45
     - 0.53484
     - V
     - slow_cold temp=125 vdd=1.08
     - 0.53484
     - 0.55487
     - met
   * - second-integrator OTA DC gain with its integrator load
     - at least 60
     - 71.031
     - dB
     - fast_hot
     - 71.031
     - 81.148
     - met
   * - second-integrator OTA DC gain with its integrator load at ss and ff, 1.08 V, 125 C
     - at least 60
     - 69.015
     - dB
     - fast_hot temp=125 vdd=1.08
     - 69.015
     - 72.777
     - met
   * - second integrator, differential loop at ss and ff, 1.08 V, 125 C
     - at least 55
     - 78.222
     - deg
     - fast_hot temp=125 vdd=1.08
     - 78.222
     - 85.693
     - met
   * - second integrator, common-mode loop at ss and ff, 1.08 V, 125 C
     - at least 45
     - 69.202
     - deg
     - fast_hot temp=125 vdd=1.08
     - 69.202
     - 73.125
     - met
   * - OTA2 linear differential output range, which the y2 peak must stay 20 % inside
     - at least 0.45
     - 0.61994
     - V
     - slow_cold
     - 0.61994
     - 0.7849
     - met
   * - OTA2 linear differential output range at ss and ff, 1.08 V, 125 C, the least in the ranges
     - at least 0.45
     - 0.52987
     - V
     - slow_cold temp=125 vdd=1.08
     - 0.52987
     - 0.53979
     - met
   * - least vds - vdsat of the bias mirror's copies and cascodes at the nominal load, from the device operating point
     - at least 50
     - 84.246
     - mV
     - fast_hot
     - 84.246
     - 110.32
     - met on the schematic
   * - least vds - vdsat of the bias mirror's copies and cascodes at ss and ff, 1.08 V, 125 C
     - at least 50
     - 77.07
     - mV
     - fast_hot temp=125 vdd=1.08
     - 77.07
     - 94.991
     - met on the schematic
   * - largest compensating weight-ratio error at ss and ff, 1.08 V, 125 C, where the tap on-resistance is highest and the lines longest
     - at most 1
     - 0.1851
     - %
     - slow_cold temp=125 vdd=1.08
     - 0.05097
     - 0.1851
     - met on the schematic
   * - reset word and twelve-stage shift seen at the buffered outputs, Icarus in d_cosim
     - at most 0
     - 0
     -  
     - typ
     - 0
     - 0
     - met on the schematic
   * - the rppd resistors make their thermal noise in .noise, so the noise estimate counts them
     - at least 1
     - 1
     -  
     - typ
     - 1
     - 1
     - met on the schematic

Matching benches, 20 fixed mismatch seeds at each sign-off corner
-----------------------------------------------------------------

Command: ``signoff sim signoff/firdac.toml int1_offset comparator_offset taps --corner typ,slow_cold,fast_hot --samples 20 --out build/corners/blocks_mismatch -j 8``

Exit status: 0

::

   taps typ mismatch: weight0_ua=2.6587..2.6631(sigma 0.00143), delay0_ns=30.958..31.005(sigma 0.015), weight1_ua=2.6587..2.6637(sigma 0.00145), delay1_ns=33.342..33.416(sigma 0.0199), weight2_ua=2.6576..2.6647(sigma 0.00186), delay2_ns=33.292..33.381(sigma 0.0243), weight3_ua=2.6588..2.6652(sigma 0.00153), delay3_ns=33.258..33.339(sigma 0.0193), weight4_ua=2.6565..2.664(sigma 0.00158), delay4_ns=33.226..33.328(sigma 0.0229), weight5_ua=2.6575..2.6649(sigma 0.00189), delay5_ns=33.179..33.275(sigma 0.0245), weight6_ua=2.6586..2.6646(sigma 0.00157), delay6_ns=33.145..33.222(sigma 0.0194), weight7_ua=2.6563..2.6645(sigma 0.00181), delay7_ns=33.108..33.215(sigma 0.0236), weight8_ua=2.6583..2.6634(sigma 0.00141), delay8_ns=33.083..33.149(sigma 0.0178), weight9_ua=2.6581..2.6653(sigma 0.00191), delay9_ns=33.035..33.116(sigma 0.024), weight10_ua=2.6577..2.6641(sigma 0.00155), delay10_ns=33.006..33.077(sigma 0.0182), weight11_ua=2.6571..2.664(sigma 0.00151), delay11_ns=30.53..30.614(sigma 0.0185), attenuation_db=67.96..77.21(sigma 2.75), timed_attenuation_db=50.34..51.73(sigma 0.406), ron_ratio_pct=0.2321..0.2387(sigma 0.00194)
   taps slow_cold mismatch: weight0_ua=2.4399..2.4439(sigma 0.00131), delay0_ns=33.755..33.804(sigma 0.0164), weight1_ua=2.44..2.4444(sigma 0.00132), delay1_ns=36.351..36.43(sigma 0.0215), weight2_ua=2.4389..2.4454(sigma 0.00171), delay2_ns=36.297..36.394(sigma 0.0265), weight3_ua=2.4399..2.4459(sigma 0.00141), delay3_ns=36.256..36.348(sigma 0.021), weight4_ua=2.4378..2.4447(sigma 0.00145), delay4_ns=36.223..36.337(sigma 0.0256), weight5_ua=2.4387..2.4455(sigma 0.00172), delay5_ns=36.173..36.276(sigma 0.0264), weight6_ua=2.4398..2.4452(sigma 0.00143), delay6_ns=36.136..36.218(sigma 0.0212), weight7_ua=2.4377..2.4452(sigma 0.00165), delay7_ns=36.098..36.211(sigma 0.0253), weight8_ua=2.4396..2.4443(sigma 0.0013), delay8_ns=36.068..36.138(sigma 0.0192), weight9_ua=2.4394..2.446(sigma 0.00176), delay9_ns=36.011..36.101(sigma 0.0268), weight10_ua=2.4389..2.4449(sigma 0.00141), delay10_ns=35.983..36.061(sigma 0.0194), weight11_ua=2.4385..2.4448(sigma 0.00137), delay11_ns=33.283..33.377(sigma 0.0203), attenuation_db=67.98..77.01(sigma 2.7), timed_attenuation_db=49.65..50.96(sigma 0.381), ron_ratio_pct=0.2291..0.2343(sigma 0.00146)
   taps fast_hot mismatch: weight0_ua=2.895..2.8998(sigma 0.00157), delay0_ns=28.421..28.464(sigma 0.0139), weight1_ua=2.8951..2.9005(sigma 0.00158), delay1_ns=30.61..30.678(sigma 0.0183), weight2_ua=2.8939..2.9016(sigma 0.00203), delay2_ns=30.564..30.646(sigma 0.0224), weight3_ua=2.8951..2.9021(sigma 0.00167), delay3_ns=30.533..30.607(sigma 0.0178), weight4_ua=2.8927..2.9008(sigma 0.00172), delay4_ns=30.503..30.597(sigma 0.0209), weight5_ua=2.8938..2.9018(sigma 0.00206), delay5_ns=30.46..30.548(sigma 0.0226), weight6_ua=2.8949..2.9015(sigma 0.00171), delay6_ns=30.429..30.5(sigma 0.0178), weight7_ua=2.8925..2.9014(sigma 0.00198), delay7_ns=30.395..30.494(sigma 0.0219), weight8_ua=2.8946..2.9001(sigma 0.00154), delay8_ns=30.373..30.433(sigma 0.0163), weight9_ua=2.8944..2.9022(sigma 0.00207), delay9_ns=30.329..30.403(sigma 0.022), weight10_ua=2.8939..2.9009(sigma 0.00169), delay10_ns=30.302..30.367(sigma 0.0168), weight11_ua=2.8933..2.9008(sigma 0.00165), delay11_ns=28.028..28.105(sigma 0.0171), attenuation_db=67.94..77.26(sigma 2.77), timed_attenuation_db=51.02..52.52(sigma 0.439), ron_ratio_pct=0.2203..0.2282(sigma 0.00245)
   taps typ: weight0_ua=2.6621, delay0_ns=30.968, weight1_ua=2.6621, delay1_ns=33.366, weight2_ua=2.6621, delay2_ns=33.328, weight3_ua=2.6621, delay3_ns=33.291, weight4_ua=2.6621, delay4_ns=33.253, weight5_ua=2.6621, delay5_ns=33.216, weight6_ua=2.6621, delay6_ns=33.178, weight7_ua=2.6621, delay7_ns=33.14, weight8_ua=2.6621, delay8_ns=33.103, weight9_ua=2.6621, delay9_ns=33.065, weight10_ua=2.6621, delay10_ns=33.029, weight11_ua=2.6621, delay11_ns=30.553, attenuation_db=197.79, timed_attenuation_db=51.12, ron_ratio_pct=0.2252
   taps slow_cold: weight0_ua=2.443, delay0_ns=33.764, weight1_ua=2.443, delay1_ns=36.375, weight2_ua=2.443, delay2_ns=36.335, weight3_ua=2.443, delay3_ns=36.294, weight4_ua=2.443, delay4_ns=36.253, weight5_ua=2.443, delay5_ns=36.212, weight6_ua=2.443, delay6_ns=36.171, weight7_ua=2.443, delay7_ns=36.13, weight8_ua=2.443, delay8_ns=36.089, weight9_ua=2.443, delay9_ns=36.048, weight10_ua=2.443, delay10_ns=36.008, weight11_ua=2.443, delay11_ns=33.311, attenuation_db=182.38, timed_attenuation_db=50.37, ron_ratio_pct=0.2243
   taps fast_hot: weight0_ua=2.8987, delay0_ns=28.43, weight1_ua=2.8987, delay1_ns=30.632, weight2_ua=2.8987, delay2_ns=30.597, weight3_ua=2.8987, delay3_ns=30.563, weight4_ua=2.8987, delay4_ns=30.528, weight5_ua=2.8987, delay5_ns=30.494, weight6_ua=2.8987, delay6_ns=30.459, weight7_ua=2.8987, delay7_ns=30.425, weight8_ua=2.8987, delay8_ns=30.39, weight9_ua=2.8987, delay9_ns=30.356, weight10_ua=2.8987, delay10_ns=30.322, weight11_ua=2.8987, delay11_ns=28.049, attenuation_db=187.63, timed_attenuation_db=51.86, ron_ratio_pct=0.2118
   int1_offset typ mismatch: offset_v=-0.0003507..0.00070131(sigma 0.00028), cm_v=0.56349..0.58893(sigma 0.00697), offset_mv=0.0010883..0.70131(sigma 0.185)
   int1_offset slow_cold mismatch: offset_v=-0.00035207..0.00073626(sigma 0.000292), cm_v=0.57178..0.59704(sigma 0.00687), offset_mv=0.056009..0.73626(sigma 0.182)
   int1_offset fast_hot mismatch: offset_v=-0.00038398..0.00072064(sigma 0.000288), cm_v=0.5647..0.58794(sigma 0.00641), offset_mv=0.0091984..0.72064(sigma 0.195)
   comparator_offset typ mismatch: offset_signed_mv=-7.1021..5.4565(sigma 3.75), offset_mv=0.23682..7.1021(sigma 2)
   comparator_offset slow_cold mismatch: offset_signed_mv=-7.6001..4.939(sigma 3.5), offset_mv=0.17822..7.6001(sigma 1.87)
   comparator_offset fast_hot mismatch: offset_signed_mv=-8.1519..6.2817(sigma 4.46), offset_mv=0.63721..8.1519(sigma 2.38)
   row fir_attenuation, met: 67.94 dB (at least 40) at fast_hot sample 10; 60 values from 67.94 to 77.26
   row tap_ron, met: 0.2252 % (at most 1) at typ; 3 values from 0.2118 to 0.2252
   row ota1_offset, met on the schematic: 0.736264 mV (at most 7.5) at slow_cold sample 3; 60 values from 0.0010883 to 0.73626
   row comparator_offset, met on the schematic: 8.15186 mV (at most 20) at fast_hot sample 13; 60 values from 0.17822 to 8.1519
   Not a sign-off. Schematic of ota, sg13g2_buf_2, comparator; runs in build/corners/blocks_mismatch/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - least attenuation relative to DC at k fs/12, k = 1 to 6, from the tap weights of the array under fixed-seed mismatch
     - at least 40
     - 67.94
     - dB
     - fast_hot sample 10
     - 67.94
     - 77.26
     - met
   * - largest inverter on-resistance as a share of its tap resistance
     - at most 1
     - 0.2252
     - %
     - typ
     - 0.2118
     - 0.2252
     - met
   * - OTA1 input offset under fixed-seed mismatch; it reaches the input doubled (1 + Rin/Rdac), and 7.5 mV is what the bitstream mean budget leaves after gain, on-resistance, source and window errors
     - at most 7.5
     - 0.73626
     - mV
     - slow_cold sample 3
     - 0.0010883
     - 0.73626
     - met on the schematic
   * - comparator input offset under fixed-seed mismatch; both integrators shape it, and the model takes it from this bench
     - at most 20
     - 8.1519
     - mV
     - fast_hot sample 13
     - 0.17822
     - 8.1519
     - met on the schematic

Shortest bench of each block at the crossed corners, nominal devices
--------------------------------------------------------------------

Command: ``signoff sim benches/crossings.toml int1_loop int2_loop int1_noise int1_offset comparator comparator_offset bias taps comp_dac --corner ss_low_hot_bcs,ff_low_hot_bcs,ff_high_cold_wcs,sf_low_cold,fs_high_hot --samples 0 --out build/corners/crossings -j 8``

Exit status: 0

::

   int1_loop ss_low_hot_bcs: supply_a=-0.00014377, ugb_hz=2.1403e+07, phase_diff=-114.92, ugb_cm_hz=2.0424e+06, phase_cm=-123.46, dc_gain_db=70.628, pm_diff_deg=65.083, pm_cm_deg=56.537, ugb_mhz=21.403, ugb_cm_mhz=2.0424, out_range_v=0.53483, supply_ua=143.77
   int1_loop ff_low_hot_bcs: supply_a=-0.00014781, ugb_hz=2.2217e+07, phase_diff=-116.22, ugb_cm_hz=2.1387e+06, phase_cm=-121.6, dc_gain_db=73.125, pm_diff_deg=63.781, pm_cm_deg=58.404, ugb_mhz=22.217, ugb_cm_mhz=2.1387, out_range_v=0.55487, supply_ua=147.81
   int1_loop ff_high_cold_wcs: supply_a=-0.0001408, ugb_hz=5.7119e+07, phase_diff=-117.22, ugb_cm_hz=2.4498e+06, phase_cm=-115.69, dc_gain_db=85.747, pm_diff_deg=62.775, pm_cm_deg=64.308, ugb_mhz=57.119, ugb_cm_mhz=2.4498, out_range_v=0.84995, supply_ua=140.8
   int1_loop sf_low_cold: supply_a=-0.00013931, ugb_hz=4.4057e+07, phase_diff=-111.21, ugb_cm_hz=2.9195e+06, phase_cm=-115.43, dc_gain_db=83.541, pm_diff_deg=68.793, pm_cm_deg=64.566, ugb_mhz=44.057, ugb_cm_mhz=2.9195, out_range_v=0.66495, supply_ua=139.31
   int1_loop fs_high_hot: supply_a=-0.00014386, ugb_hz=2.1941e+07, phase_diff=-111.15, ugb_cm_hz=2.0013e+06, phase_cm=-118.41, dc_gain_db=78.689, pm_diff_deg=68.853, pm_cm_deg=61.595, ugb_mhz=21.941, ugb_cm_mhz=2.0013, out_range_v=0.74491, supply_ua=143.86
   int2_loop ss_low_hot_bcs: supply_a=-8.3179e-05, ugb_hz=2.2655e+07, phase_diff=-101.56, ugb_cm_hz=3.3663e+06, phase_cm=-112.47, dc_gain_db=72.617, pm_diff_deg=78.442, pm_cm_deg=67.527, ugb_mhz=22.655, ugb_cm_mhz=3.3663, out_range_v=0.52987, supply_ua=83.179
   int2_loop ff_low_hot_bcs: supply_a=-8.5688e-05, ugb_hz=2.3436e+07, phase_diff=-101.78, ugb_cm_hz=3.4669e+06, phase_cm=-110.8, dc_gain_db=69.015, pm_diff_deg=78.222, pm_cm_deg=69.202, ugb_mhz=23.436, ugb_cm_mhz=3.4669, out_range_v=0.53979, supply_ua=85.688
   int2_loop ff_high_cold_wcs: supply_a=-8.2461e-05, ugb_hz=4.9052e+07, phase_diff=-91.055, ugb_cm_hz=5.7794e+06, phase_cm=-102.83, dc_gain_db=82.611, pm_diff_deg=88.945, pm_cm_deg=77.171, ugb_mhz=49.052, ugb_cm_mhz=5.7794, out_range_v=0.89993, supply_ua=82.461
   int2_loop sf_low_cold: supply_a=-8.0838e-05, ugb_hz=4.3085e+07, phase_diff=-93.101, ugb_cm_hz=5.5819e+06, phase_cm=-104.89, dc_gain_db=80.566, pm_diff_deg=86.899, pm_cm_deg=75.109, ugb_mhz=43.085, ugb_cm_mhz=5.5819, out_range_v=0.62494, supply_ua=80.838
   int2_loop fs_high_hot: supply_a=-8.3836e-05, ugb_hz=2.2324e+07, phase_diff=-97.824, ugb_cm_hz=3.4084e+06, phase_cm=-107.83, dc_gain_db=75.455, pm_diff_deg=82.176, pm_cm_deg=72.171, ugb_mhz=22.324, ugb_cm_mhz=3.4084, out_range_v=0.76986, supply_ua=83.837
   taps ss_low_hot_bcs: weight0_ua=2.8961, delay0_ns=28.491, weight1_ua=2.8961, delay1_ns=30.694, weight2_ua=2.8961, delay2_ns=30.659, weight3_ua=2.8961, delay3_ns=30.625, weight4_ua=2.8961, delay4_ns=30.59, weight5_ua=2.8961, delay5_ns=30.556, weight6_ua=2.8961, delay6_ns=30.521, weight7_ua=2.8961, delay7_ns=30.487, weight8_ua=2.8961, delay8_ns=30.452, weight9_ua=2.8961, delay9_ns=30.418, weight10_ua=2.8961, delay10_ns=30.384, weight11_ua=2.8961, delay11_ns=28.108, attenuation_db=192.67, timed_attenuation_db=51.85, ron_ratio_pct=0.2986
   taps ff_low_hot_bcs: weight0_ua=2.8983, delay0_ns=28.438, weight1_ua=2.8983, delay1_ns=30.639, weight2_ua=2.8983, delay2_ns=30.605, weight3_ua=2.8983, delay3_ns=30.57, weight4_ua=2.8983, delay4_ns=30.536, weight5_ua=2.8983, delay5_ns=30.501, weight6_ua=2.8983, delay6_ns=30.467, weight7_ua=2.8983, delay7_ns=30.432, weight8_ua=2.8983, delay8_ns=30.398, weight9_ua=2.8983, delay9_ns=30.363, weight10_ua=2.8983, delay10_ns=30.33, weight11_ua=2.8983, delay11_ns=28.056, attenuation_db=193.86, timed_attenuation_db=51.86, ron_ratio_pct=0.1946
   taps ff_high_cold_wcs: weight0_ua=2.4449, delay0_ns=33.699, weight1_ua=2.4449, delay1_ns=36.309, weight2_ua=2.4449, delay2_ns=36.268, weight3_ua=2.4449, delay3_ns=36.227, weight4_ua=2.4449, delay4_ns=36.186, weight5_ua=2.4449, delay5_ns=36.145, weight6_ua=2.4449, delay6_ns=36.104, weight7_ua=2.4449, delay7_ns=36.063, weight8_ua=2.4449, delay8_ns=36.023, weight9_ua=2.4449, delay9_ns=35.982, weight10_ua=2.4449, delay10_ns=35.942, weight11_ua=2.4449, delay11_ns=33.246, attenuation_db=185.32, timed_attenuation_db=50.38, ron_ratio_pct=0.1619
   taps sf_low_cold: weight0_ua=2.6871, delay0_ns=30.688, weight1_ua=2.6871, delay1_ns=33.062, weight2_ua=2.6871, delay2_ns=33.025, weight3_ua=2.6871, delay3_ns=32.988, weight4_ua=2.6871, delay4_ns=32.951, weight5_ua=2.6871, delay5_ns=32.913, weight6_ua=2.6871, delay6_ns=32.876, weight7_ua=2.6871, delay7_ns=32.839, weight8_ua=2.6871, delay8_ns=32.801, weight9_ua=2.6871, delay9_ns=32.764, weight10_ua=2.6871, delay10_ns=32.728, weight11_ua=2.6871, delay11_ns=30.277, attenuation_db=177.98, timed_attenuation_db=51.2, ron_ratio_pct=0.1823
   taps fs_high_hot: weight0_ua=2.609, delay0_ns=31.595, weight1_ua=2.609, delay1_ns=34.042, weight2_ua=2.609, delay2_ns=34.003, weight3_ua=2.609, delay3_ns=33.965, weight4_ua=2.609, delay4_ns=33.927, weight5_ua=2.609, delay5_ns=33.888, weight6_ua=2.609, delay6_ns=33.85, weight7_ua=2.609, delay7_ns=33.812, weight8_ua=2.609, delay8_ns=33.773, weight9_ua=2.609, delay9_ns=33.735, weight10_ua=2.609, delay10_ns=33.697, weight11_ua=2.609, delay11_ns=31.171, attenuation_db=202.81, timed_attenuation_db=50.94, ron_ratio_pct=0.2648
   int1_noise ss_low_hot_bcs: noise_uvrms=15.41, resistor_noise_ok=1
   int1_noise ff_low_hot_bcs: noise_uvrms=14.963, resistor_noise_ok=1
   int1_noise ff_high_cold_wcs: noise_uvrms=11.288, resistor_noise_ok=1
   int1_noise sf_low_cold: noise_uvrms=11.277, resistor_noise_ok=1
   int1_noise fs_high_hot: noise_uvrms=15.405, resistor_noise_ok=1
   comparator ss_low_hot_bcs: level_d=3.2371e-06..1.08, level_dn=3.2371e-06..1.08, delay_d=1.7757e-09..1.9577e-09, delay_dn=1.7757e-09..1.9577e-09, delay_ns=1.9577, decision_ok=1
   comparator ff_low_hot_bcs: level_d=5.9326e-05..1.08, level_dn=6.226e-05..1.08, delay_d=1.2407e-09..1.3563e-09, delay_dn=1.2407e-09..1.3563e-09, delay_ns=1.3563, decision_ok=1
   comparator ff_high_cold_wcs: level_d=6.767e-07..1.32, level_dn=6.761e-07..1.32, delay_d=6.9069e-10..7.6357e-10, delay_dn=6.9064e-10..7.6362e-10, delay_ns=0.76362, decision_ok=1
   comparator sf_low_cold: level_d=5.3393e-08..1.08, level_dn=1.1643e-07..1.08, delay_d=1.1588e-09..1.3122e-09, delay_dn=1.1588e-09..1.3124e-09, delay_ns=1.3124, decision_ok=1
   comparator fs_high_hot: level_d=3.6123e-06..1.32, level_dn=5.3813e-06..1.32, delay_d=1.1023e-09..1.1934e-09, delay_dn=1.1023e-09..1.1934e-09, delay_ns=1.1934, decision_ok=1
   bias ss_low_hot_bcs: ib1_avg=1.0129e-05, ib2_avg=1.0129e-05, supply_avg=-4.5924e-05, out1_min=1.0119e-05, out1_max=1.0129e-05, out1_avg=1.0126e-05, out2_min=1.0119e-05, out2_max=1.0129e-05, out2_avg=1.0126e-05, ib1_ua=10.129, ib2_ua=10.129, ib_spread_pct=0.095994, idd_ua=15.667, cascode_margin_mv=67.333
   bias ff_low_hot_bcs: ib1_avg=1.0305e-05, ib2_avg=1.0305e-05, supply_avg=-4.6762e-05, out1_min=1.0295e-05, out1_max=1.0305e-05, out1_avg=1.0302e-05, out2_min=1.0295e-05, out2_max=1.0305e-05, out2_avg=1.0302e-05, ib1_ua=10.305, ib2_ua=10.305, ib_spread_pct=0.097361, idd_ua=16.151, cascode_margin_mv=77.07
   bias ff_high_cold_wcs: ib1_avg=1.0104e-05, ib2_avg=1.0104e-05, supply_avg=-4.6507e-05, out1_min=1.0094e-05, out1_max=1.0104e-05, out1_avg=1.0101e-05, out2_min=1.0094e-05, out2_max=1.0104e-05, out2_avg=1.0101e-05, ib1_ua=10.104, ib2_ua=10.104, ib_spread_pct=0.10524, idd_ua=16.299, cascode_margin_mv=154.4
   bias sf_low_cold: ib1_avg=9.9262e-06, ib2_avg=9.9262e-06, supply_avg=-4.5311e-05, out1_min=9.9184e-06, out1_max=9.9268e-06, out1_avg=9.9236e-06, out2_min=9.9184e-06, out2_max=9.9268e-06, out2_avg=9.9236e-06, ib1_ua=9.9262, ib2_ua=9.9262, ib_spread_pct=0.084455, idd_ua=15.459, cascode_margin_mv=107.1
   bias fs_high_hot: ib1_avg=1.0283e-05, ib2_avg=1.0283e-05, supply_avg=-4.6931e-05, out1_min=1.0269e-05, out1_max=1.0283e-05, out1_avg=1.0279e-05, out2_min=1.0269e-05, out2_max=1.0283e-05, out2_avg=1.0279e-05, ib1_ua=10.283, ib2_ua=10.283, ib_spread_pct=0.13834, idd_ua=16.364, cascode_margin_mv=100.37
   comp_dac ss_low_hot_bcs: comp_weight_ratio_max_err_pct=0.42699, cd_ff=447.78, comp_weight0_ua=14.612, comp_delay0_ns=0.7861, comp_weight1_ua=3.5044, comp_delay1_ns=6.7413, comp_weight2_ua=3.3289, comp_delay2_ns=7.4617, comp_weight3_ua=2.8038, comp_delay3_ns=10.483, comp_weight4_ua=2.6287, comp_delay4_ns=11.914, comp_weight5_ua=2.1034, comp_delay5_ns=18.554, comp_weight6_ua=1.9281, comp_delay6_ns=22.062, comp_weight7_ua=1.402, comp_delay7_ns=41.625, comp_weight8_ua=1.2272, comp_delay8_ns=54.292, comp_weight9_ua=0.70145, comp_delay9_ns=174.22, comp_weight10_ua=0.52607, comp_delay10_ns=309.58, cd_delay_ns=21.188
   comp_dac ff_low_hot_bcs: comp_weight_ratio_max_err_pct=0.05097, cd_ff=447.76, comp_weight0_ua=14.668, comp_delay0_ns=0.5399, comp_weight1_ua=3.5076, comp_delay1_ns=6.7031, comp_weight2_ua=3.3318, comp_delay2_ns=7.4223, comp_weight3_ua=2.8059, comp_delay3_ns=10.439, comp_weight4_ua=2.6305, comp_delay4_ns=11.868, comp_weight5_ua=2.1045, comp_delay5_ns=18.501, comp_weight6_ua=1.929, comp_delay6_ns=22.006, comp_weight7_ua=1.4026, comp_delay7_ns=41.554, comp_weight8_ua=1.2276, comp_delay8_ns=54.213, comp_weight9_ua=0.70158, comp_delay9_ns=174.12, comp_weight10_ua=0.52614, comp_delay10_ns=309.45, cd_delay_ns=21.188
   comp_dac ff_high_cold_wcs: comp_weight_ratio_max_err_pct=0.24511, cd_ff=546.31, comp_weight0_ua=12.404, comp_delay0_ns=0.5115, comp_weight1_ua=2.9593, comp_delay1_ns=7.9306, comp_weight2_ua=2.8109, comp_delay2_ns=8.7827, comp_weight3_ua=2.3669, comp_delay3_ns=12.358, comp_weight4_ua=2.2188, comp_delay4_ns=14.051, comp_weight5_ua=1.775, comp_delay5_ns=21.914, comp_weight6_ua=1.6269, comp_delay6_ns=26.068, comp_weight7_ua=1.1828, comp_delay7_ns=49.244, comp_weight8_ua=1.0352, comp_delay8_ns=64.253, comp_weight9_ua=0.59155, comp_delay9_ns=206.46, comp_weight10_ua=0.44361, comp_delay10_ns=366.96, cd_delay_ns=30.5
   comp_dac sf_low_cold: comp_weight_ratio_max_err_pct=0.053775, cd_ff=496.91, comp_weight0_ua=13.602, comp_delay0_ns=0.6605, comp_weight1_ua=3.2525, comp_delay1_ns=7.2466, comp_weight2_ua=3.0895, comp_delay2_ns=8.0224, comp_weight3_ua=2.6019, comp_delay3_ns=11.277, comp_weight4_ua=2.4392, comp_delay4_ns=12.818, comp_weight5_ua=1.9515, comp_delay5_ns=19.973, comp_weight6_ua=1.7888, comp_delay6_ns=23.753, comp_weight7_ua=1.3006, comp_delay7_ns=44.837, comp_weight8_ua=1.1384, comp_delay8_ns=58.49, comp_weight9_ua=0.65058, comp_delay9_ns=187.8, comp_weight10_ua=0.4879, comp_delay10_ns=333.73, cd_delay_ns=25.284
   comp_dac fs_high_hot: comp_weight_ratio_max_err_pct=0.069622, cd_ff=497.21, comp_weight0_ua=13.2, comp_delay0_ns=0.6741, comp_weight1_ua=3.157, comp_delay1_ns=7.4489, comp_weight2_ua=2.9988, comp_delay2_ns=8.2479, comp_weight3_ua=2.5254, comp_delay3_ns=11.6, comp_weight4_ua=2.3675, comp_delay4_ns=13.188, comp_weight5_ua=1.8941, comp_delay5_ns=20.557, comp_weight6_ua=1.7362, comp_delay6_ns=24.451, comp_weight7_ua=1.2623, comp_delay7_ns=46.171, comp_weight8_ua=1.1049, comp_delay8_ns=60.236, comp_weight9_ua=0.63144, comp_delay9_ns=193.46, comp_weight10_ua=0.47353, comp_delay10_ns=343.83, cd_delay_ns=26.061
   int1_loop ss_low_hot_bcs temp=125 vdd=1.08: supply_a=-0.00014377, ugb_hz=2.1403e+07, phase_diff=-114.92, ugb_cm_hz=2.0424e+06, phase_cm=-123.46, dc_gain_db=70.628, pm_diff_deg=65.083, pm_cm_deg=56.537, ugb_mhz=21.403, ugb_cm_mhz=2.0424, out_range_v=0.53483, supply_ua=143.77
   int1_loop ff_low_hot_bcs temp=125 vdd=1.08: supply_a=-0.00014781, ugb_hz=2.2217e+07, phase_diff=-116.22, ugb_cm_hz=2.1387e+06, phase_cm=-121.6, dc_gain_db=73.125, pm_diff_deg=63.781, pm_cm_deg=58.404, ugb_mhz=22.217, ugb_cm_mhz=2.1387, out_range_v=0.55487, supply_ua=147.81
   int1_loop ff_high_cold_wcs temp=125 vdd=1.08: supply_a=-0.0001477, ugb_hz=2.0562e+07, phase_diff=-106.35, ugb_cm_hz=1.8603e+06, phase_cm=-115.44, dc_gain_db=73.543, pm_diff_deg=73.65, pm_cm_deg=64.564, ugb_mhz=20.562, ugb_cm_mhz=1.8603, out_range_v=0.54987, supply_ua=147.71
   int1_loop sf_low_cold temp=125 vdd=1.08: supply_a=-0.00014392, ugb_hz=2.0863e+07, phase_diff=-110.28, ugb_cm_hz=1.9487e+06, phase_cm=-119.23, dc_gain_db=75.221, pm_diff_deg=69.722, pm_cm_deg=60.773, ugb_mhz=20.863, ugb_cm_mhz=1.9487, out_range_v=0.56989, supply_ua=143.92
   int1_loop fs_high_hot temp=125 vdd=1.08: supply_a=-0.00014742, ugb_hz=2.064e+07, phase_diff=-110.82, ugb_cm_hz=1.8523e+06, phase_cm=-119.63, dc_gain_db=67.266, pm_diff_deg=69.178, pm_cm_deg=60.367, ugb_mhz=20.64, ugb_cm_mhz=1.8523, out_range_v=0.51975, supply_ua=147.42
   int2_loop ss_low_hot_bcs temp=125 vdd=1.08: supply_a=-8.3179e-05, ugb_hz=2.2655e+07, phase_diff=-101.56, ugb_cm_hz=3.3663e+06, phase_cm=-112.47, dc_gain_db=72.617, pm_diff_deg=78.442, pm_cm_deg=67.527, ugb_mhz=22.655, ugb_cm_mhz=3.3663, out_range_v=0.52987, supply_ua=83.179
   int2_loop ff_low_hot_bcs temp=125 vdd=1.08: supply_a=-8.5688e-05, ugb_hz=2.3436e+07, phase_diff=-101.78, ugb_cm_hz=3.4669e+06, phase_cm=-110.8, dc_gain_db=69.015, pm_diff_deg=78.222, pm_cm_deg=69.202, ugb_mhz=23.436, ugb_cm_mhz=3.4669, out_range_v=0.53979, supply_ua=85.688
   int2_loop ff_high_cold_wcs temp=125 vdd=1.08: supply_a=-8.5408e-05, ugb_hz=2.1269e+07, phase_diff=-94.391, ugb_cm_hz=3.1385e+06, phase_cm=-105.35, dc_gain_db=69.138, pm_diff_deg=85.609, pm_cm_deg=74.648, ugb_mhz=21.269, ugb_cm_mhz=3.1385, out_range_v=0.53979, supply_ua=85.408
   int2_loop sf_low_cold temp=125 vdd=1.08: supply_a=-8.3425e-05, ugb_hz=2.1611e+07, phase_diff=-98.013, ugb_cm_hz=3.2352e+06, phase_cm=-109.01, dc_gain_db=71.486, pm_diff_deg=81.987, pm_cm_deg=70.991, ugb_mhz=21.611, ugb_cm_mhz=3.2352, out_range_v=0.54484, supply_ua=83.425
   int2_loop fs_high_hot temp=125 vdd=1.08: supply_a=-8.5074e-05, ugb_hz=2.1888e+07, phase_diff=-97.737, ugb_cm_hz=3.181e+06, phase_cm=-108.39, dc_gain_db=69.868, pm_diff_deg=82.263, pm_cm_deg=71.608, ugb_mhz=21.888, ugb_cm_mhz=3.181, out_range_v=0.51982, supply_ua=85.074
   bias ss_low_hot_bcs temp=125 vdd=1.08: ib1_avg=1.0129e-05, ib2_avg=1.0129e-05, supply_avg=-4.5924e-05, out1_min=1.0119e-05, out1_max=1.0129e-05, out1_avg=1.0126e-05, out2_min=1.0119e-05, out2_max=1.0129e-05, out2_avg=1.0126e-05, ib1_ua=10.129, ib2_ua=10.129, ib_spread_pct=0.095994, idd_ua=15.667, cascode_margin_mv=67.333
   bias ff_low_hot_bcs temp=125 vdd=1.08: ib1_avg=1.0305e-05, ib2_avg=1.0305e-05, supply_avg=-4.6762e-05, out1_min=1.0295e-05, out1_max=1.0305e-05, out1_avg=1.0302e-05, out2_min=1.0295e-05, out2_max=1.0305e-05, out2_avg=1.0302e-05, ib1_ua=10.305, ib2_ua=10.305, ib_spread_pct=0.097361, idd_ua=16.151, cascode_margin_mv=77.07
   bias ff_high_cold_wcs temp=125 vdd=1.08: ib1_avg=1.0338e-05, ib2_avg=1.0338e-05, supply_avg=-4.675e-05, out1_min=1.0324e-05, out1_max=1.0337e-05, out1_avg=1.0334e-05, out2_min=1.0324e-05, out2_max=1.0337e-05, out2_avg=1.0334e-05, ib1_ua=10.338, ib2_ua=10.338, ib_spread_pct=0.12289, idd_ua=16.075, cascode_margin_mv=77.07
   bias sf_low_cold temp=125 vdd=1.08: ib1_avg=1.0234e-05, ib2_avg=1.0234e-05, supply_avg=-4.632e-05, out1_min=1.0223e-05, out1_max=1.0234e-05, out1_avg=1.0231e-05, out2_min=1.0223e-05, out2_max=1.0234e-05, out2_avg=1.0231e-05, ib1_ua=10.234, ib2_ua=10.234, ib_spread_pct=0.10136, idd_ua=15.852, cascode_margin_mv=90.131
   bias fs_high_hot temp=125 vdd=1.08: ib1_avg=1.022e-05, ib2_avg=1.022e-05, supply_avg=-4.6314e-05, out1_min=1.0209e-05, out1_max=1.022e-05, out1_avg=1.0217e-05, out2_min=1.0209e-05, out2_max=1.022e-05, out2_avg=1.0217e-05, ib1_ua=10.22, ib2_ua=10.22, ib_spread_pct=0.10297, idd_ua=15.873, cascode_margin_mv=89.815
   comp_dac ss_low_hot_bcs temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.42699, cd_ff=447.78, comp_weight0_ua=14.612, comp_delay0_ns=0.7861, comp_weight1_ua=3.5044, comp_delay1_ns=6.7413, comp_weight2_ua=3.3289, comp_delay2_ns=7.4617, comp_weight3_ua=2.8038, comp_delay3_ns=10.483, comp_weight4_ua=2.6287, comp_delay4_ns=11.914, comp_weight5_ua=2.1034, comp_delay5_ns=18.554, comp_weight6_ua=1.9281, comp_delay6_ns=22.062, comp_weight7_ua=1.402, comp_delay7_ns=41.625, comp_weight8_ua=1.2272, comp_delay8_ns=54.292, comp_weight9_ua=0.70145, comp_delay9_ns=174.22, comp_weight10_ua=0.52607, comp_delay10_ns=309.58, cd_delay_ns=21.188
   comp_dac ff_low_hot_bcs temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.05097, cd_ff=447.76, comp_weight0_ua=14.668, comp_delay0_ns=0.5399, comp_weight1_ua=3.5076, comp_delay1_ns=6.7031, comp_weight2_ua=3.3318, comp_delay2_ns=7.4223, comp_weight3_ua=2.8059, comp_delay3_ns=10.439, comp_weight4_ua=2.6305, comp_delay4_ns=11.868, comp_weight5_ua=2.1045, comp_delay5_ns=18.501, comp_weight6_ua=1.929, comp_delay6_ns=22.006, comp_weight7_ua=1.4026, comp_delay7_ns=41.554, comp_weight8_ua=1.2276, comp_delay8_ns=54.213, comp_weight9_ua=0.70158, comp_delay9_ns=174.12, comp_weight10_ua=0.52614, comp_delay10_ns=309.45, cd_delay_ns=21.188
   comp_dac ff_high_cold_wcs temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.1219, cd_ff=546.63, comp_weight0_ua=12.024, comp_delay0_ns=0.6359, comp_weight1_ua=2.8716, comp_delay1_ns=8.1719, comp_weight2_ua=2.7276, comp_delay2_ns=9.0504, comp_weight3_ua=2.2968, comp_delay3_ns=12.735, comp_weight4_ua=2.1532, comp_delay4_ns=14.481, comp_weight5_ua=1.7225, comp_delay5_ns=22.585, comp_weight6_ua=1.5788, comp_delay6_ns=26.866, comp_weight7_ua=1.1478, comp_delay7_ns=50.751, comp_weight8_ua=1.0046, comp_delay8_ns=66.219, comp_weight9_ua=0.57411, comp_delay9_ns=212.75, comp_weight10_ua=0.43053, comp_delay10_ns=378.13, cd_delay_ns=31.437
   comp_dac sf_low_cold temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.086103, cd_ff=497.2, comp_weight0_ua=13.197, comp_delay0_ns=0.6938, comp_weight1_ua=3.1569, comp_delay1_ns=7.4539, comp_weight2_ua=2.9987, comp_delay2_ns=8.2532, comp_weight3_ua=2.5253, comp_delay3_ns=11.606, comp_weight4_ua=2.3674, comp_delay4_ns=13.194, comp_weight5_ua=1.8941, comp_delay5_ns=20.566, comp_weight6_ua=1.7362, comp_delay6_ns=24.46, comp_weight7_ua=1.2623, comp_delay7_ns=46.183, comp_weight8_ua=1.1049, comp_delay8_ns=60.249, comp_weight9_ua=0.63143, comp_delay9_ns=193.48, comp_weight10_ua=0.47353, comp_delay10_ns=343.84, cd_delay_ns=26.061
   comp_dac fs_high_hot temp=125 vdd=1.08: comp_weight_ratio_max_err_pct=0.14553, cd_ff=497.21, comp_weight0_ua=13.189, comp_delay0_ns=0.7323, comp_weight1_ua=3.1564, comp_delay1_ns=7.4561, comp_weight2_ua=2.9982, comp_delay2_ns=8.2554, comp_weight3_ua=2.525, comp_delay3_ns=11.608, comp_weight4_ua=2.3672, comp_delay4_ns=13.197, comp_weight5_ua=1.8939, comp_delay5_ns=20.569, comp_weight6_ua=1.736, comp_delay6_ns=24.463, comp_weight7_ua=1.2622, comp_delay7_ns=46.187, comp_weight8_ua=1.1048, comp_delay8_ns=60.254, comp_weight9_ua=0.63142, comp_delay9_ns=193.49, comp_weight10_ua=0.47352, comp_delay10_ns=343.86, cd_delay_ns=26.061
   int1_offset ss_low_hot_bcs: offset_v=1.1764e-12, cm_v=0.60602, offset_mv=1.1764e-09
   int1_offset ff_low_hot_bcs: offset_v=-3.8637e-12, cm_v=0.60577, offset_mv=3.8637e-09
   int1_offset ff_high_cold_wcs: offset_v=-2.8631e-13, cm_v=0.5577, offset_mv=2.8631e-10
   int1_offset sf_low_cold: offset_v=1.2778e-12, cm_v=0.57985, offset_mv=1.2778e-09
   int1_offset fs_high_hot: offset_v=2.4883e-12, cm_v=0.58072, offset_mv=2.4883e-09
   comparator_offset ss_low_hot_bcs: offset_signed_mv=0.0024414, offset_mv=0.0024414
   comparator_offset ff_low_hot_bcs: offset_signed_mv=0.0024414, offset_mv=0.0024414
   comparator_offset ff_high_cold_wcs: offset_signed_mv=-0.0024414, offset_mv=0.0024414
   comparator_offset sf_low_cold: offset_signed_mv=-0.0024414, offset_mv=0.0024414
   comparator_offset fs_high_hot: offset_signed_mv=-0.0024414, offset_mv=0.0024414
   row ota1_gain, met: 70.6283 dB (at least 60) at ss_low_hot_bcs; 5 values from 70.628 to 85.747
   row int1_pm_diff, met: 62.7754 deg (at least 55) at ff_high_cold_wcs; 5 values from 62.775 to 68.853
   row int1_pm_cm, met: 56.5368 deg (at least 45) at ss_low_hot_bcs; 5 values from 56.537 to 64.566
   row int2_pm_diff, met: 78.222 deg (at least 55) at ff_low_hot_bcs; 5 values from 78.222 to 88.945
   row int2_pm_cm, met: 67.5271 deg (at least 45) at ss_low_hot_bcs; 5 values from 67.527 to 77.171
   row tap_ron, met: 0.2986 % (at most 1) at ss_low_hot_bcs; 5 values from 0.1619 to 0.2986
   row inband_noise, missed on the schematic: 15.4101 uVrms (at most 15) at ss_low_hot_bcs; 5 values from 11.277 to 15.41, 2 outside
   row comparator_delay, met on the schematic: 1.95768 ns (at most 10) at ss_low_hot_bcs; 5 values from 0.76362 to 1.9577
   row bias_outputs, met on the schematic: 0.138336 % (at most 5) at fs_high_hot; 5 values from 0.084455 to 0.13834
   row comp_weights, met on the schematic: 0.426993 % (at most 1) at ss_low_hot_bcs; 5 values from 0.05097 to 0.42699
   row ota1_gain_crossed, met: 67.2663 dB (at least 60) at fs_high_hot temp=125 vdd=1.08; 5 values from 67.266 to 75.221
   row int1_pm_diff_crossed, met: 63.7806 deg (at least 55) at ff_low_hot_bcs temp=125 vdd=1.08; 5 values from 63.781 to 73.65
   row int1_pm_cm_crossed, met: 56.5368 deg (at least 45) at ss_low_hot_bcs temp=125 vdd=1.08; 5 values from 56.537 to 64.564
   row int1_range, met: 0.534828 V (at least 0.45) at ss_low_hot_bcs; 5 values from 0.53483 to 0.84995
   row int1_range_crossed, met: 0.519754 V (at least 0.45) at fs_high_hot temp=125 vdd=1.08; 5 values from 0.51975 to 0.56989
   row int2_gain, met: 69.0149 dB (at least 60) at ff_low_hot_bcs; 5 values from 69.015 to 82.611
   row int2_gain_crossed, met: 69.0149 dB (at least 60) at ff_low_hot_bcs temp=125 vdd=1.08; 5 values from 69.015 to 72.617
   row int2_pm_diff_crossed, met: 78.222 deg (at least 55) at ff_low_hot_bcs temp=125 vdd=1.08; 5 values from 78.222 to 85.609
   row int2_pm_cm_crossed, met: 67.5271 deg (at least 45) at ss_low_hot_bcs temp=125 vdd=1.08; 5 values from 67.527 to 74.648
   row int2_range, met: 0.529865 V (at least 0.45) at ss_low_hot_bcs; 5 values from 0.52987 to 0.89993
   row int2_range_crossed, met: 0.519817 V (at least 0.45) at fs_high_hot temp=125 vdd=1.08; 5 values from 0.51982 to 0.54484
   row bias_saturation, met on the schematic: 67.3328 mV (at least 50) at ss_low_hot_bcs; 5 values from 67.333 to 154.4
   row bias_saturation_crossed, met on the schematic: 67.3328 mV (at least 50) at ss_low_hot_bcs temp=125 vdd=1.08; 5 values from 67.333 to 90.131
   row comp_weights_crossed, met on the schematic: 0.426993 % (at most 1) at ss_low_hot_bcs temp=125 vdd=1.08; 5 values from 0.05097 to 0.42699
   row noise_resistors, met on the schematic: 1 (at least 1) at ss_low_hot_bcs; 5 values from 1 to 1
   Not a sign-off. Schematic of ota, sg13g2_buf_2, comparator, bias, comp_dac; runs in build/corners/crossings/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - first-integrator OTA differential DC gain with its integrator load
     - at least 60
     - 70.628
     - dB
     - ss_low_hot_bcs
     - 70.628
     - 85.747
     - met
   * - first integrator, differential loop in its feedback network
     - at least 55
     - 62.775
     - deg
     - ff_high_cold_wcs
     - 62.775
     - 68.853
     - met
   * - first integrator, common-mode feedback loop
     - at least 45
     - 56.537
     - deg
     - ss_low_hot_bcs
     - 56.537
     - 64.566
     - met
   * - second integrator, differential loop in its feedback network
     - at least 55
     - 78.222
     - deg
     - ff_low_hot_bcs
     - 78.222
     - 88.945
     - met
   * - second integrator, common-mode feedback loop
     - at least 45
     - 67.527
     - deg
     - ss_low_hot_bcs
     - 67.527
     - 77.171
     - met
   * - largest inverter on-resistance as a share of its tap resistance
     - at most 1
     - 0.2986
     - %
     - ss_low_hot_bcs
     - 0.1619
     - 0.2986
     - met
   * - input-referred noise from 1 Hz to 24 kHz, an estimate from .noise of the first integrator with its resistors
     - at most 15
     - 15.41
     - uVrms
     - ss_low_hot_bcs
     - 11.277
     - 15.41
     - missed on the schematic (stretch)
   * - rising clock to a resolved SR latch output at 1 mV overdrive, which leaves 70 ns to the falling edge
     - at most 10
     - 1.9577
     - ns
     - ss_low_hot_bcs
     - 0.76362
     - 1.9577
     - met on the schematic
   * - largest change of a bias output current over its compliance range, 0.3 V to vdd - 0.35 V
     - at most 5
     - 0.13834
     - %
     - fs_high_hot
     - 0.084455
     - 0.13834
     - met on the schematic
   * - largest error of a compensating tap's weight, relative to tap 0, against the loop script's ratio
     - at most 1
     - 0.42699
     - %
     - ss_low_hot_bcs
     - 0.05097
     - 0.42699
     - met on the schematic
   * - first-integrator OTA DC gain with its integrator load at ss and ff, 1.08 V, 125 C
     - at least 60
     - 67.266
     - dB
     - fs_high_hot temp=125 vdd=1.08
     - 67.266
     - 75.221
     - met
   * - first integrator, differential loop at ss and ff, 1.08 V, 125 C
     - at least 55
     - 63.781
     - deg
     - ff_low_hot_bcs temp=125 vdd=1.08
     - 63.781
     - 73.65
     - met
   * - first integrator, common-mode loop at ss and ff, 1.08 V, 125 C
     - at least 45
     - 56.537
     - deg
     - ss_low_hot_bcs temp=125 vdd=1.08
     - 56.537
     - 64.564
     - met
   * - OTA1 linear differential output range, where y1 stays within 0.1 V
     - at least 0.45
     - 0.53483
     - V
     - ss_low_hot_bcs
     - 0.53483
     - 0.84995
     - met
   * - OTA1 linear differential output range at ss and ff, 1.08 V, 125 C
     - at least 0.45
     - 0.51975
     - V
     - fs_high_hot temp=125 vdd=1.08
     - 0.51975
     - 0.56989
     - met
   * - second-integrator OTA DC gain with its integrator load
     - at least 60
     - 69.015
     - dB
     - ff_low_hot_bcs
     - 69.015
     - 82.611
     - met
   * - second-integrator OTA DC gain with its integrator load at ss and ff, 1.08 V, 125 C
     - at least 60
     - 69.015
     - dB
     - ff_low_hot_bcs temp=125 vdd=1.08
     - 69.015
     - 72.617
     - met
   * - second integrator, differential loop at ss and ff, 1.08 V, 125 C
     - at least 55
     - 78.222
     - deg
     - ff_low_hot_bcs temp=125 vdd=1.08
     - 78.222
     - 85.609
     - met
   * - second integrator, common-mode loop at ss and ff, 1.08 V, 125 C
     - at least 45
     - 67.527
     - deg
     - ss_low_hot_bcs temp=125 vdd=1.08
     - 67.527
     - 74.648
     - met
   * - OTA2 linear differential output range, which the y2 peak must stay 20 % inside
     - at least 0.45
     - 0.52987
     - V
     - ss_low_hot_bcs
     - 0.52987
     - 0.89993
     - met
   * - OTA2 linear differential output range at ss and ff, 1.08 V, 125 C, the least in the ranges
     - at least 0.45
     - 0.51982
     - V
     - fs_high_hot temp=125 vdd=1.08
     - 0.51982
     - 0.54484
     - met
   * - least vds - vdsat of the bias mirror's copies and cascodes at the nominal load, from the device operating point
     - at least 50
     - 67.333
     - mV
     - ss_low_hot_bcs
     - 67.333
     - 154.4
     - met on the schematic
   * - least vds - vdsat of the bias mirror's copies and cascodes at ss and ff, 1.08 V, 125 C
     - at least 50
     - 67.333
     - mV
     - ss_low_hot_bcs temp=125 vdd=1.08
     - 67.333
     - 90.131
     - met on the schematic
   * - largest compensating weight-ratio error at ss and ff, 1.08 V, 125 C, where the tap on-resistance is highest and the lines longest
     - at most 1
     - 0.42699
     - %
     - ss_low_hot_bcs temp=125 vdd=1.08
     - 0.05097
     - 0.42699
     - met on the schematic
   * - the rppd resistors make their thermal noise in .noise, so the noise estimate counts them
     - at least 1
     - 1
     -  
     - ss_low_hot_bcs
     - 1
     - 1
     - met on the schematic
