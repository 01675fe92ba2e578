# Crossings record

Written by `make crossings` (jestr/crossings.py) on 2026-12-24 with `signoff sim crossings/jestr_crossings.toml BENCH --corner ... --samples 0`, jestr_preamp, jestr_schmitt and jestr_switches from their extracted layouts (capacitance only), jestr_gain and jestr_bias from their schematics. Corner names give the process, the supply, the temperature and the passives' corner (res and cap together). The quantum bench runs at every crossing, the block benches at the three that the specification names, and the fine and coarse ramps at the twelve where the passives follow the transistors (typical with tt). Nothing here is judged.

| bench | corner | figures printed |
|---|---|---|
| quantum | ss_1v7_m40c_low | fine_fc=1.0012, vcm_step_mv=0.114, threshold_mv=153.3, coarse_fc=4.161, trip_peak_vdd=0.976..1, trip_width_ns=4.3..4.5 |
| quantum | ss_1v7_m40c_high | fine_fc=1.3777, vcm_step_mv=0.088, threshold_mv=153.4, coarse_fc=5.6776, trip_peak_vdd=0.941..0.991, trip_width_ns=4.5..4.8 |
| quantum | ss_1v7_60c_low | fine_fc=0.9201, vcm_step_mv=0.117, threshold_mv=153.3, coarse_fc=4.1346, trip_peak_vdd=0.956..0.977, trip_width_ns=3.9..4.2 |
| quantum | ss_1v7_60c_high | fine_fc=1.2429, vcm_step_mv=0.09, threshold_mv=153.4, coarse_fc=5.581, trip_peak_vdd=0.952..0.973, trip_width_ns=4.1..4.4 |
| quantum | ss_1v9_m40c_low | fine_fc=1.0554, vcm_step_mv=0.139, threshold_mv=171.3, coarse_fc=4.5608, trip_peak_vdd=0.997..0.999, trip_width_ns=3.8..4 |
| quantum | ss_1v9_m40c_high | fine_fc=1.448, vcm_step_mv=0.108, threshold_mv=171.4, coarse_fc=6.2156, trip_peak_vdd=0.995..0.998, trip_width_ns=4.1..4.2 |
| quantum | ss_1v9_60c_low | fine_fc=1.0537, vcm_step_mv=0.135, threshold_mv=171.4, coarse_fc=4.702, trip_peak_vdd=0.971..0.982, trip_width_ns=3.6..3.9 |
| quantum | ss_1v9_60c_high | fine_fc=1.4054, vcm_step_mv=0.104, threshold_mv=171.5, coarse_fc=6.2049, trip_peak_vdd=0.966..0.979, trip_width_ns=3.8..4.2 |
| quantum | ff_1v7_m40c_low | fine_fc=1.0617, vcm_step_mv=0.124, threshold_mv=153.3, coarse_fc=4.3004, trip_peak_vdd=0.999..1, trip_width_ns=3.8..4.1 |
| quantum | ff_1v7_m40c_high | fine_fc=1.6464, vcm_step_mv=0.097, threshold_mv=153.4, coarse_fc=6.3255, trip_peak_vdd=0.999..1, trip_width_ns=4.1..4.3 |
| quantum | ff_1v7_60c_low | fine_fc=1.0187, vcm_step_mv=0.12, threshold_mv=153.3, coarse_fc=4.363, trip_peak_vdd=0.981..0.984, trip_width_ns=3.6..3.7 |
| quantum | ff_1v7_60c_high | fine_fc=1.4515, vcm_step_mv=0.093, threshold_mv=153.5, coarse_fc=6.0351, trip_peak_vdd=0.981..0.984, trip_width_ns=3.8..4 |
| quantum | ff_1v9_m40c_low | fine_fc=1.1697, vcm_step_mv=0.142, threshold_mv=171.4, coarse_fc=4.8268, trip_peak_vdd=0.999..1, trip_width_ns=3.6..3.7 |
| quantum | ff_1v9_m40c_high | fine_fc=1.7752, vcm_step_mv=0.111, threshold_mv=171.5, coarse_fc=6.9741, trip_peak_vdd=0.999, trip_width_ns=3.8..4 |
| quantum | ff_1v9_60c_low | fine_fc=1.1904, vcm_step_mv=0.136, threshold_mv=171.4, coarse_fc=5.0316, trip_peak_vdd=0.979..0.983, trip_width_ns=3.4..3.6 |
| quantum | ff_1v9_60c_high | fine_fc=1.6514, vcm_step_mv=0.105, threshold_mv=171.6, coarse_fc=6.8102, trip_peak_vdd=0.979..0.982, trip_width_ns=3.7..3.9 |
| preamp_loop | ss_1v7_m40c_low | aout_v=0.67653, ain_v=0.67681, rps_gohm=20.019, idd_ua=4.7866, vds_min_mv=302.3, ugf=4.1525e+05, phu=-84.829, g01=67.87, f180=2.0198e+07, gm180=-35.29, g1k=48.875, ugfr=3.8709e+06, phr=-100.61, f180r=1.4023e+07, gm180r=-14.806, loop_gain_db=67.87, loop_gain_1k_db=48.875, pm_deg=95.171, ugf_khz=415.25, pm_reset_deg=79.385, ugf_reset_khz=3870.9, gain_margin_db=35.29, gain_margin_reset_db=14.806 |
| preamp_loop | ff_1v7_60c_low | aout_v=0.9589, ain_v=0.94321, rps_gohm=20.007, idd_ua=4.5738, vds_min_mv=292.52, ugf=3.1147e+05, phu=-86.887, g01=71.543, f180=1.8414e+07, gm180=-38.156, g1k=49.173, ugfr=2.3592e+06, phr=-95.845, f180r=1.2704e+07, gm180r=-17.784, loop_gain_db=71.543, loop_gain_1k_db=49.173, pm_deg=93.113, ugf_khz=311.47, pm_reset_deg=84.155, ugf_reset_khz=2359.2, gain_margin_db=38.156, gain_margin_reset_db=17.784 |
| preamp_loop | ff_1v9_60c_high | aout_v=1.1596, ain_v=1.1432, rps_gohm=19.983, idd_ua=4.5979, vds_min_mv=291.76, ugf=3.1415e+05, phu=-83.711, g01=72.224, f180=1.3963e+07, gm180=-32.335, g1k=49.354, ugfr=2.5305e+06, phr=-91.041, f180r=1.1956e+07, gm180r=-16.386, loop_gain_db=72.224, loop_gain_1k_db=49.354, pm_deg=96.288, ugf_khz=314.15, pm_reset_deg=88.959, ugf_reset_khz=2530.5, gain_margin_db=32.335, gain_margin_reset_db=16.386 |
| gain_loop | ss_1v7_m40c_low | gout_v=0.84994, vcm_v=0.85, gout_reset_v=0.84992, rpseudo_gohm=28.944, idd_ua=6.5636, f_i=1.1084e+06, ph_i=-122.72, f_r=4.2484e+06, ph_r=-124.22, lg_i=48.739, a0_r=76.606, loop_gain_db=48.739, a2_gain_db=76.606, pm_deg=57.279, ugf_mhz=1.1084, pm_reset_deg=55.78, ugf_reset_mhz=4.2485 |
| gain_loop | ff_1v7_60c_low | gout_v=0.85044, vcm_v=0.85, gout_reset_v=0.84995, rpseudo_gohm=33.729, idd_ua=6.4586, f_i=9.4801e+05, ph_i=-120.82, f_r=4.1046e+06, ph_r=-106.1, lg_i=46.608, a0_r=75.642, loop_gain_db=46.608, a2_gain_db=75.642, pm_deg=59.178, ugf_mhz=0.94801, pm_reset_deg=73.899, ugf_reset_mhz=4.1046 |
| gain_loop | ff_1v9_60c_high | gout_v=0.95047, vcm_v=0.95, gout_reset_v=0.94998, rpseudo_gohm=34.173, idd_ua=6.5399, f_i=6.6896e+05, ph_i=-119.29, f_r=3.1821e+06, ph_r=-102.21, lg_i=46.885, a0_r=76.184, loop_gain_db=46.885, a2_gain_db=76.184, pm_deg=60.709, ugf_mhz=0.66896, pm_reset_deg=77.792, ugf_reset_mhz=3.1821 |
| startup | ss_1v7_m40c_low | ifin=5.2173e-07, ifin2=7.8427e-07, ifin3=2.5905e-07, ivdd=-4.2483e-06, vcmf=0.84998, vthf=0.72263, iref_ua=0.52173, settle_us=2.29, vcm_v=0.84998, vth_v=0.72263, idd_ua=4.2483, idd_own_ua=2.6833 |
| startup | ff_1v7_60c_low | ifin=5.9125e-07, ifin2=8.8479e-07, ifin3=2.9756e-07, ivdd=-4.2411e-06, vcmf=0.84998, vthf=0.72256, iref_ua=0.59125, settle_us=0.86472, vcm_v=0.84998, vth_v=0.72256, idd_ua=4.2411, idd_own_ua=2.4675 |
| startup | ff_1v9_60c_high | ifin=4.4744e-07, ifin2=6.6949e-07, ifin3=2.2528e-07, ivdd=-3.3831e-06, vcmf=0.95002, vthf=0.80754, iref_ua=0.44744, settle_us=0.63, vcm_v=0.95002, vth_v=0.80754, idd_ua=3.3831, idd_own_ua=2.0409 |
| switch_ron | ss_1v7_m40c_low | ain_op_v=0.67681, ron_iso_op_kohm=31.493, ron_rst1_op_kohm=27.624, ron_rst2_op_kohm=18.789 |
| switch_ron | ff_1v7_60c_low | ain_op_v=0.94322, ron_iso_op_kohm=8.8069, ron_rst1_op_kohm=7.4982, ron_rst2_op_kohm=1.2747 |
| switch_ron | ff_1v9_60c_high | ain_op_v=1.1432, ron_iso_op_kohm=4.6763, ron_rst1_op_kohm=3.9448, ron_rst2_op_kohm=0.59431 |
| schmitt_levels | ss_1v7_m40c_low | idd=2.0502e-06, ivth=1.3382e-07, vth1=0.69711, tc1=1.859e-06, tt1=1.8754e-06, tt2=6.3625e-06, vin2=0.6968, vth2=0.69713, tt3=1.1549e-05, vin3=0.67374, vth3=0.69733, tf3=1.6567e-05, vin3r=0.74695, vth3r=0.71298, tt4=2.1222e-05, vin4=0.69425, vth4=0.69687, tc5=2.3779e-05, tt5=2.3795e-05, vin5=0.69842, vth5=0.69906, idd_ua=2.3002, ivth_na=133.82, tdelay_ns=16.385, vth_err_mv=-0.3323, trip_low_mv=-23.594, release_mv=33.972, hyst_mv=57.566, vth_err_s1_mv=-2.6146, vth_err_s4_mv=-0.6399 and 1 more |
| schmitt_levels | ff_1v7_60c_low | idd=2.17e-06, ivth=1.1965e-07, vth1=0.69782, tc1=1.855e-06, tt1=1.8607e-06, tt2=6.2781e-06, vin2=0.69871, vth2=0.69783, tt3=1.1518e-05, vin3=0.6751, vth3=0.69804, tf3=1.6561e-05, vin3r=0.74665, vth3r=0.71201, tt4=2.1207e-05, vin4=0.69684, vth4=0.69764, tc5=2.3765e-05, tt5=2.3751e-05, vin5=0.70038, vth5=0.69972, idd_ua=2.42, ivth_na=119.65, tdelay_ns=5.724, vth_err_mv=0.8813, trip_low_mv=-22.935, release_mv=34.636, hyst_mv=57.571, vth_err_s1_mv=-0.8003, vth_err_s4_mv=0.6583 |
| schmitt_levels | ff_1v9_60c_high | idd=2.2082e-06, ivth=1.004e-07, vth1=0.78158, tc1=1.9462e-06, tt1=1.9488e-06, tt2=6.206e-06, vin2=0.78315, vth2=0.78164, tt3=1.1555e-05, vin3=0.75624, vth3=0.78181, tf3=1.6633e-05, vin3r=0.83265, vth3r=0.7935, tt4=2.1199e-05, vin4=0.78115, vth4=0.78137, tc5=2.3724e-05, tt5=2.3694e-05, vin5=0.78576, vth5=0.78444, idd_ua=2.4582, ivth_na=100.4, tdelay_ns=2.548, vth_err_mv=1.5101, trip_low_mv=-25.57, release_mv=39.152, hyst_mv=64.722, vth_err_s1_mv=-0.2207, vth_err_s4_mv=1.3197 |
| fine_ramp | tt_1v7_m40c | quantum_fc=1.2143, latency_ns=229.2, count=3..13, count_error=0.118..0.588, rtd_error_pct=-1.09..0.7 |
| fine_ramp | tt_1v7_60c | quantum_fc=1.1249, latency_ns=244.3, count=4..14, count_error=0.111..0.444, rtd_error_pct=-2.85..1.23 |
| fine_ramp | tt_1v9_m40c | quantum_fc=1.3075, latency_ns=248.2, count=3..12, count_error=0.059..0.823, rtd_error_pct=-1.51..-0.07 |
| fine_ramp | tt_1v9_60c | quantum_fc=1.3014, latency_ns=265.6, count=4..12, count_error=0.147..0.927, rtd_error_pct=-3.31..-0.09 |
| fine_ramp | ss_1v7_m40c_high | quantum_fc=1.3793, latency_ns=267.6, count=3..11, count_error=0.1..0.6, rtd_error_pct=-2.1..3.24 |
| fine_ramp | ss_1v7_60c_high | quantum_fc=1.2496, latency_ns=262.8, count=4..13, count_error=0.197..0.799, rtd_error_pct=-4.49..0.78 |
| fine_ramp | ss_1v9_m40c_high | quantum_fc=1.446, latency_ns=252.6, count=3..12, count_error=0.234..0.935, rtd_error_pct=-3.62..2.03 |
| fine_ramp | ss_1v9_60c_high | quantum_fc=1.4064, latency_ns=256.4, count=3..12, count_error=0.156..0.624, rtd_error_pct=-3.65..-0.28 |
| fine_ramp | ff_1v7_m40c_low | quantum_fc=1.0633, latency_ns=246, count=4..14, count_error=0.239..1.046, rtd_error_pct=-1.52..3.47 |
| fine_ramp | ff_1v7_60c_low | quantum_fc=1.0212, latency_ns=251.2, count=4..15, count_error=0.083..0.834, rtd_error_pct=-3.6..3.81 |
| fine_ramp | ff_1v9_m40c_low | quantum_fc=1.1695, latency_ns=257.9, count=3..14, count_error=0.16..0.42, rtd_error_pct=-2.05..1.64 |
| fine_ramp | ff_1v9_60c_low | quantum_fc=1.1884, latency_ns=235.3, count=3..13, count_error=0.097..0.463, rtd_error_pct=-3.78..1.27 |
| coarse_ramp | tt_1v7_m40c | quantum_fc=4.9499, latency_ns=241.5, count=4..13, count_error=0.071..0.768, rtd_error_pct=-1.93..1.39, count_6na=17, count_error_6na=2.393 |
| coarse_ramp | tt_1v7_60c | quantum_fc=4.9063, latency_ns=249.8, count=4..13, count_error=0.044..0.739, rtd_error_pct=-2.95..0.27, count_6na=18, count_error_6na=1.566 |
| coarse_ramp | tt_1v9_m40c | quantum_fc=5.4724, latency_ns=255.8, count=3..12, count_error=0.076..0.771, rtd_error_pct=-1.64..1.53, count_6na=16, count_error_6na=1.542 |
| coarse_ramp | tt_1v9_60c | quantum_fc=5.5851, latency_ns=255.3, count=3..12, count_error=0.135..0.594, rtd_error_pct=-1.47..1.11, count_6na=16, count_error_6na=1.187 |
| coarse_ramp | ss_1v7_m40c_high | quantum_fc=5.6782, latency_ns=256.8, count=3..11, count_error=0.182..0.635, rtd_error_pct=-1.23..0.87, count_6na=16, count_error_6na=0.906 |
| coarse_ramp | ss_1v7_60c_high | quantum_fc=5.5681, latency_ns=273, count=3..12, count_error=0.127..0.62, rtd_error_pct=-3.51..0.25, count_6na=16, count_error_6na=1.24 |
| coarse_ramp | ss_1v9_m40c_high | quantum_fc=6.2188, latency_ns=248.7, count=3..10, count_error=0.145..0.427, rtd_error_pct=-1.14..0.94, count_6na=15, count_error_6na=0.436 |
| coarse_ramp | ss_1v9_60c_high | quantum_fc=6.1902, latency_ns=258.8, count=3..10, count_error=0.169..0.415, rtd_error_pct=-1.77..0.88, count_6na=16, count_error_6na=0.493 |
| coarse_ramp | ff_1v7_m40c_low | quantum_fc=4.3002, latency_ns=252, count=4..15, count_error=0.118..0.441, rtd_error_pct=-2.63..1.65, count_6na=19, count_error_6na=3.323 |
| coarse_ramp | ff_1v7_60c_low | quantum_fc=4.3658, latency_ns=249, count=4..15, count_error=0.006..0.342, rtd_error_pct=-1.81..0.93, count_6na=19, count_error_6na=2.988 |
| coarse_ramp | ff_1v9_m40c_low | quantum_fc=4.8214, latency_ns=263.4, count=3..13, count_error=0.273..0.955, rtd_error_pct=-2..2.2, count_6na=18, count_error_6na=1.91 |
| coarse_ramp | ff_1v9_60c_low | quantum_fc=5.0255, latency_ns=254.2, count=4..13, count_error=0.266..0.816, rtd_error_pct=-1.71..1.63, count_6na=18, count_error_6na=1.102 |
