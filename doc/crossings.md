# Crossings record

Written by `make crossings` (jestr/crossings.py) on 2026-12-23 with `signoff sim crossings/jestr_crossings.toml BENCH --corner ... --samples 0`, jestr_preamp, jestr_schmitt and jestr_switches from their extracted layouts (capacitance only), jestr_gain and jestr_bias from their schematics. Corner names give the process, the supply, the temperature and the passives' corner (res and cap together). The quantum bench runs at every crossing and the block benches at the three that the specification names. Nothing here is judged.

| bench | corner | figures printed |
|---|---|---|
| quantum | ss_1v7_m40c_low | fine_fc=1.0013, vcm_step_mv=0.114, threshold_mv=153.3, coarse_fc=4.197, trip_peak_vdd=0.984..0.999, trip_width_ns=4.3..4.6 |
| quantum | ss_1v7_m40c_high | fine_fc=1.3775, vcm_step_mv=0.089, threshold_mv=153.4, coarse_fc=5.7487, trip_peak_vdd=0.936..0.991, trip_width_ns=4.5..4.8 |
| quantum | ss_1v7_60c_low | fine_fc=0.9198, vcm_step_mv=0.117, threshold_mv=153.3, coarse_fc=4.1721, trip_peak_vdd=0.959..0.977, trip_width_ns=3.9..4.2 |
| quantum | ss_1v7_60c_high | fine_fc=1.2427, vcm_step_mv=0.091, threshold_mv=153.4, coarse_fc=5.6481, trip_peak_vdd=0.947..0.971, trip_width_ns=4.1..4.3 |
| quantum | ss_1v9_m40c_low | fine_fc=1.0557, vcm_step_mv=0.14, threshold_mv=171.3, coarse_fc=4.5948, trip_peak_vdd=0.997..0.999, trip_width_ns=3.8..4 |
| quantum | ss_1v9_m40c_high | fine_fc=1.4483, vcm_step_mv=0.109, threshold_mv=171.4, coarse_fc=6.2871, trip_peak_vdd=0.995..0.998, trip_width_ns=4..4.3 |
| quantum | ss_1v9_60c_low | fine_fc=1.0529, vcm_step_mv=0.136, threshold_mv=171.4, coarse_fc=4.7355, trip_peak_vdd=0.969..0.982, trip_width_ns=3.6..3.9 |
| quantum | ss_1v9_60c_high | fine_fc=1.4052, vcm_step_mv=0.105, threshold_mv=171.5, coarse_fc=6.2812, trip_peak_vdd=0.966..0.979, trip_width_ns=3.8..4.2 |
| quantum | ff_1v7_m40c_low | fine_fc=1.0617, vcm_step_mv=0.125, threshold_mv=153.3, coarse_fc=4.3332, trip_peak_vdd=0.999..1, trip_width_ns=3.8..4.1 |
| quantum | ff_1v7_m40c_high | fine_fc=1.6463, vcm_step_mv=0.098, threshold_mv=153.4, coarse_fc=6.418, trip_peak_vdd=0.999..1, trip_width_ns=4.1..4.3 |
| quantum | ff_1v7_60c_low | fine_fc=1.0173, vcm_step_mv=0.121, threshold_mv=153.3, coarse_fc=4.3946, trip_peak_vdd=0.981..0.985, trip_width_ns=3.6..3.8 |
| quantum | ff_1v7_60c_high | fine_fc=1.4513, vcm_step_mv=0.093, threshold_mv=153.5, coarse_fc=6.1156, trip_peak_vdd=0.981..0.984, trip_width_ns=3.8..4 |
| quantum | ff_1v9_m40c_low | fine_fc=1.1696, vcm_step_mv=0.143, threshold_mv=171.4, coarse_fc=4.8656, trip_peak_vdd=0.999..1, trip_width_ns=3.6..3.7 |
| quantum | ff_1v9_m40c_high | fine_fc=1.766, vcm_step_mv=0.111, threshold_mv=171.5, coarse_fc=7.039, trip_peak_vdd=0.999, trip_width_ns=3.8..4 |
| quantum | ff_1v9_60c_low | fine_fc=1.1876, vcm_step_mv=0.136, threshold_mv=171.4, coarse_fc=5.0664, trip_peak_vdd=0.979..0.982, trip_width_ns=3.5..3.6 |
| quantum | ff_1v9_60c_high | fine_fc=1.6515, vcm_step_mv=0.106, threshold_mv=171.6, coarse_fc=6.9016, trip_peak_vdd=0.979..0.982, trip_width_ns=3.7..3.9 |
| preamp_loop | ss_1v7_m40c_low | aout_v=0.67653, ain_v=0.67681, rps_gohm=20.019, idd_ua=4.7866, vds_min_mv=302.3, ugf=4.1525e+05, phu=-84.829, g01=67.87, f180=2.0198e+07, gm180=-35.29, g1k=48.875, ugfr=3.8709e+06, phr=-100.61, f180r=1.4023e+07, gm180r=-14.806, loop_gain_db=67.87, loop_gain_1k_db=48.875, pm_deg=95.171, ugf_khz=415.25, pm_reset_deg=79.385, ugf_reset_khz=3870.9, gain_margin_db=35.29, gain_margin_reset_db=14.806 |
| preamp_loop | ff_1v7_60c_low | aout_v=0.9589, ain_v=0.94321, rps_gohm=20.007, idd_ua=4.5738, vds_min_mv=292.52, ugf=3.1147e+05, phu=-86.887, g01=71.543, f180=1.8414e+07, gm180=-38.156, g1k=49.173, ugfr=2.3592e+06, phr=-95.845, f180r=1.2704e+07, gm180r=-17.784, loop_gain_db=71.543, loop_gain_1k_db=49.173, pm_deg=93.113, ugf_khz=311.47, pm_reset_deg=84.155, ugf_reset_khz=2359.2, gain_margin_db=38.156, gain_margin_reset_db=17.784 |
| preamp_loop | ff_1v9_60c_high | aout_v=1.1596, ain_v=1.1432, rps_gohm=19.983, idd_ua=4.5979, vds_min_mv=291.76, ugf=3.1415e+05, phu=-83.711, g01=72.224, f180=1.3963e+07, gm180=-32.335, g1k=49.354, ugfr=2.5305e+06, phr=-91.041, f180r=1.1956e+07, gm180r=-16.386, loop_gain_db=72.224, loop_gain_1k_db=49.354, pm_deg=96.288, ugf_khz=314.15, pm_reset_deg=88.959, ugf_reset_khz=2530.5, gain_margin_db=32.335, gain_margin_reset_db=16.386 |
| gain_loop | ss_1v7_m40c_low | gout_v=0.84994, vcm_v=0.85, gout_reset_v=0.84992, rpseudo_gohm=28.944, idd_ua=6.5636, f_i=1.1087e+06, ph_i=-122.83, f_r=4.2552e+06, ph_r=-124.08, lg_i=48.737, a0_r=76.606, loop_gain_db=48.737, a2_gain_db=76.606, pm_deg=57.165, ugf_mhz=1.1087, pm_reset_deg=55.922, ugf_reset_mhz=4.2552 |
| gain_loop | ff_1v7_60c_low | gout_v=0.85044, vcm_v=0.85, gout_reset_v=0.84995, rpseudo_gohm=33.729, idd_ua=6.4586, f_i=9.484e+05, ph_i=-120.92, f_r=4.1073e+06, ph_r=-106.08, lg_i=46.607, a0_r=75.642, loop_gain_db=46.607, a2_gain_db=75.642, pm_deg=59.081, ugf_mhz=0.9484, pm_reset_deg=73.924, ugf_reset_mhz=4.1073 |
| gain_loop | ff_1v9_60c_high | gout_v=0.95047, vcm_v=0.95, gout_reset_v=0.94998, rpseudo_gohm=34.173, idd_ua=6.5399, f_i=6.687e+05, ph_i=-119.39, f_r=3.185e+06, ph_r=-102.21, lg_i=46.884, a0_r=76.184, loop_gain_db=46.884, a2_gain_db=76.184, pm_deg=60.605, ugf_mhz=0.6687, pm_reset_deg=77.793, ugf_reset_mhz=3.185 |
| startup | ss_1v7_m40c_low | ifin=5.2173e-07, ifin2=7.8427e-07, ifin3=2.5905e-07, ivdd=-4.2483e-06, vcmf=0.84998, vthf=0.72263, iref_ua=0.52173, settle_us=2.29, vcm_v=0.84998, vth_v=0.72263, idd_ua=4.2483, idd_own_ua=2.6833 |
| startup | ff_1v7_60c_low | ifin=5.9125e-07, ifin2=8.8479e-07, ifin3=2.9756e-07, ivdd=-4.2411e-06, vcmf=0.84998, vthf=0.72256, iref_ua=0.59125, settle_us=0.86472, vcm_v=0.84998, vth_v=0.72256, idd_ua=4.2411, idd_own_ua=2.4675 |
| startup | ff_1v9_60c_high | ifin=4.4744e-07, ifin2=6.6949e-07, ifin3=2.2528e-07, ivdd=-3.3831e-06, vcmf=0.95002, vthf=0.80754, iref_ua=0.44744, settle_us=0.63, vcm_v=0.95002, vth_v=0.80754, idd_ua=3.3831, idd_own_ua=2.0409 |
| switch_ron | ss_1v7_m40c_low | ain_op_v=0.67681, ron_iso_op_kohm=31.493, ron_rst1_op_kohm=27.624, ron_rst2_op_kohm=18.789 |
| switch_ron | ff_1v7_60c_low | ain_op_v=0.94322, ron_iso_op_kohm=8.8069, ron_rst1_op_kohm=7.4982, ron_rst2_op_kohm=1.2747 |
| switch_ron | ff_1v9_60c_high | ain_op_v=1.1432, ron_iso_op_kohm=4.6763, ron_rst1_op_kohm=3.9448, ron_rst2_op_kohm=0.59431 |
| schmitt_levels | ss_1v7_m40c_low | idd=2.0502e-06, ivth=1.3382e-07, vth1=0.69711, tc1=1.859e-06, tt1=1.8754e-06, tt2=6.3625e-06, vin2=0.6968, vth2=0.69713, tt3=1.1549e-05, vin3=0.67374, vth3=0.69733, tf3=1.6567e-05, vin3r=0.74695, vth3r=0.71298, tt4=2.1222e-05, vin4=0.69425, vth4=0.69687, tc5=2.3779e-05, tt5=2.3795e-05, vin5=0.69842, vth5=0.69906, idd_ua=2.3002, ivth_na=133.82, tdelay_ns=16.385, vth_err_mv=-0.3323, trip_low_mv=-23.594, release_mv=33.972, hyst_mv=57.566, vth_err_s1_mv=-2.6146, vth_err_s4_mv=-0.6399 and 1 more |
| schmitt_levels | ff_1v7_60c_low | idd=2.17e-06, ivth=1.1965e-07, vth1=0.69782, tc1=1.855e-06, tt1=1.8607e-06, tt2=6.2781e-06, vin2=0.69871, vth2=0.69783, tt3=1.1518e-05, vin3=0.6751, vth3=0.69804, tf3=1.6561e-05, vin3r=0.74665, vth3r=0.71201, tt4=2.1207e-05, vin4=0.69684, vth4=0.69764, tc5=2.3765e-05, tt5=2.3751e-05, vin5=0.70038, vth5=0.69972, idd_ua=2.42, ivth_na=119.65, tdelay_ns=5.724, vth_err_mv=0.8813, trip_low_mv=-22.935, release_mv=34.636, hyst_mv=57.571, vth_err_s1_mv=-0.8003, vth_err_s4_mv=0.6583 |
| schmitt_levels | ff_1v9_60c_high | idd=2.2082e-06, ivth=1.004e-07, vth1=0.78158, tc1=1.9462e-06, tt1=1.9488e-06, tt2=6.206e-06, vin2=0.78315, vth2=0.78164, tt3=1.1555e-05, vin3=0.75624, vth3=0.78181, tf3=1.6633e-05, vin3r=0.83265, vth3r=0.7935, tt4=2.1199e-05, vin4=0.78115, vth4=0.78137, tc5=2.3724e-05, tt5=2.3694e-05, vin5=0.78576, vth5=0.78444, idd_ua=2.4582, ivth_na=100.4, tdelay_ns=2.548, vth_err_mv=1.5101, trip_low_mv=-25.57, release_mv=39.152, hyst_mv=64.722, vth_err_s1_mv=-0.2207, vth_err_s4_mv=1.3197 |
