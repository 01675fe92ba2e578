# Crossings record

Written by `make crossings` (jestr/crossings.py) on 2026-12-23 from the schematic netlists, with `signoff sim crossings/jestr_crossings.toml BENCH --corner ... --samples 0`. Corner names give the process, the supply, the temperature and the passives' corner (res and cap together). The quantum bench runs at every crossing and the block benches at the three that the specification names. Nothing here is judged.

| bench | corner | figures printed |
|---|---|---|
| quantum | ss_1v7_m40c_low | fine_fc=0.8516, vcm_step_mv=0.114, threshold_mv=146.9, coarse_fc=3.8528, trip_peak_vdd=0.998..1.002, trip_width_ns=3.9..4.3 |
| quantum | ss_1v7_m40c_high | fine_fc=1.1981, vcm_step_mv=0.091, threshold_mv=147, coarse_fc=5.4921, trip_peak_vdd=0.998..1.001, trip_width_ns=4.1..4.4 |
| quantum | ss_1v7_60c_low | fine_fc=0.7458, vcm_step_mv=0.113, threshold_mv=146.9, coarse_fc=3.7841, trip_peak_vdd=0.953..0.965, trip_width_ns=3.5..3.6 |
| quantum | ss_1v7_60c_high | fine_fc=1.0489, vcm_step_mv=0.09, threshold_mv=147, coarse_fc=5.3537, trip_peak_vdd=0.959..0.973, trip_width_ns=3.7..3.8 |
| quantum | ss_1v9_m40c_low | fine_fc=0.8947, vcm_step_mv=0.137, threshold_mv=164.2, coarse_fc=4.203, trip_peak_vdd=0.993..0.997, trip_width_ns=3.5..3.6 |
| quantum | ss_1v9_m40c_high | fine_fc=1.2561, vcm_step_mv=0.108, threshold_mv=164.3, coarse_fc=5.9685, trip_peak_vdd=0.994..0.997, trip_width_ns=3.7..3.8 |
| quantum | ss_1v9_60c_low | fine_fc=0.8764, vcm_step_mv=0.132, threshold_mv=164.2, coarse_fc=4.2673, trip_peak_vdd=0.941..0.954, trip_width_ns=3.3..3.4 |
| quantum | ss_1v9_60c_high | fine_fc=1.2, vcm_step_mv=0.103, threshold_mv=164.3, coarse_fc=5.8888, trip_peak_vdd=0.945..0.959, trip_width_ns=3.5..3.6 |
| quantum | ff_1v7_m40c_low | fine_fc=0.9192, vcm_step_mv=0.125, threshold_mv=146.9, coarse_fc=4.0482, trip_peak_vdd=0.996..0.998, trip_width_ns=3.6..3.7 |
| quantum | ff_1v7_m40c_high | fine_fc=1.4589, vcm_step_mv=0.099, threshold_mv=147, coarse_fc=6.3464, trip_peak_vdd=0.997..0.999, trip_width_ns=3.9..4 |
| quantum | ff_1v7_60c_low | fine_fc=0.848, vcm_step_mv=0.12, threshold_mv=146.9, coarse_fc=4.0151, trip_peak_vdd=0.941..0.956, trip_width_ns=3.4..3.5 |
| quantum | ff_1v7_60c_high | fine_fc=1.2628, vcm_step_mv=0.094, threshold_mv=147, coarse_fc=5.9039, trip_peak_vdd=0.947..0.965, trip_width_ns=3.6..3.7 |
| quantum | ff_1v9_m40c_low | fine_fc=1.0035, vcm_step_mv=0.142, threshold_mv=164.2, coarse_fc=4.4935, trip_peak_vdd=0.988..0.993, trip_width_ns=3.4..3.6 |
| quantum | ff_1v9_m40c_high | fine_fc=1.554, vcm_step_mv=0.112, threshold_mv=164.3, coarse_fc=6.8796, trip_peak_vdd=0.99..0.995, trip_width_ns=3.7..3.9 |
| quantum | ff_1v9_60c_low | fine_fc=1.0092, vcm_step_mv=0.135, threshold_mv=164.2, coarse_fc=4.5921, trip_peak_vdd=0.923..0.939, trip_width_ns=3.3..3.4 |
| quantum | ff_1v9_60c_high | fine_fc=1.4553, vcm_step_mv=0.106, threshold_mv=164.4, coarse_fc=6.5951, trip_peak_vdd=0.929..0.947, trip_width_ns=3.5..3.6 |
| preamp_loop | ss_1v7_m40c_low | aout_v=0.67681, ain_v=0.67709, rps_gohm=20.021, idd_ua=4.7873, vds_min_mv=302.35, ugf=4.6715e+05, phu=-83.83, g01=67.889, f180=2.8637e+07, gm180=-36.492, g1k=49.577, ugfr=4.732e+06, phr=-95.905, f180r=1.8354e+07, gm180r=-15.206, loop_gain_db=67.889, loop_gain_1k_db=49.577, pm_deg=96.17, ugf_khz=467.15, pm_reset_deg=84.095, ugf_reset_khz=4732, gain_margin_db=36.492, gain_margin_reset_db=15.206 |
| preamp_loop | ff_1v7_60c_low | aout_v=0.95905, ain_v=0.94293, rps_gohm=19.991, idd_ua=4.5731, vds_min_mv=291.92, ugf=3.4926e+05, phu=-86.165, g01=71.381, f180=2.8241e+07, gm180=-40.211, g1k=50.133, ugfr=2.7373e+06, phr=-90.116, f180r=1.7372e+07, gm180r=-18.784, loop_gain_db=71.381, loop_gain_1k_db=50.133, pm_deg=93.835, ugf_khz=349.26, pm_reset_deg=89.884, ugf_reset_khz=2737.2, gain_margin_db=40.211, gain_margin_reset_db=18.784 |
| preamp_loop | ff_1v9_60c_high | aout_v=1.1598, ain_v=1.1429, rps_gohm=19.977, idd_ua=4.5971, vds_min_mv=291.17, ugf=3.5488e+05, phu=-82.598, g01=72.064, f180=1.9884e+07, gm180=-34.154, g1k=50.378, ugfr=2.9494e+06, phr=-86.367, f180r=1.6145e+07, gm180r=-17.469, loop_gain_db=72.064, loop_gain_1k_db=50.378, pm_deg=97.402, ugf_khz=354.88, pm_reset_deg=93.633, ugf_reset_khz=2949.3, gain_margin_db=34.154, gain_margin_reset_db=17.469 |
| gain_loop | ss_1v7_m40c_low | gout_v=0.84993, vcm_v=0.85, gout_reset_v=0.84991, rpseudo_gohm=28.932, idd_ua=4.5558, f_i=8.6843e+05, ph_i=-113.78, f_r=3.3066e+06, ph_r=-121.75, lg_i=44.392, a0_r=73.552, loop_gain_db=44.392, a2_gain_db=73.552, pm_deg=66.215, ugf_mhz=0.86843, pm_reset_deg=58.252, ugf_reset_mhz=3.3066 |
| gain_loop | ff_1v7_60c_low | gout_v=0.85044, vcm_v=0.85, gout_reset_v=0.84995, rpseudo_gohm=33.731, idd_ua=4.477, f_i=7.3244e+05, ph_i=-112.24, f_r=3.006e+06, ph_r=-105.7, lg_i=44.084, a0_r=73.632, loop_gain_db=44.084, a2_gain_db=73.632, pm_deg=67.765, ugf_mhz=0.73244, pm_reset_deg=74.304, ugf_reset_mhz=3.0059 |
| gain_loop | ff_1v9_60c_high | gout_v=0.95048, vcm_v=0.95, gout_reset_v=0.94998, rpseudo_gohm=34.176, idd_ua=4.5316, f_i=5.2493e+05, ph_i=-110.73, f_r=2.3108e+06, ph_r=-102.45, lg_i=44.266, a0_r=74.179, loop_gain_db=44.266, a2_gain_db=74.179, pm_deg=69.274, ugf_mhz=0.52493, pm_reset_deg=77.553, ugf_reset_mhz=2.3108 |
| startup | ss_1v7_m40c_low | ifin=5.2173e-07, ifin2=5.2173e-07, ifin3=2.5905e-07, ivdd=-3.9858e-06, vcmf=0.84998, vthf=0.72982, iref_ua=0.52173, settle_us=1.57, vcm_v=0.84998, vth_v=0.72982, idd_ua=3.9858, idd_own_ua=2.6833 |
| startup | ff_1v7_60c_low | ifin=5.9125e-07, ifin2=5.9125e-07, ifin3=2.9756e-07, ivdd=-3.9476e-06, vcmf=0.84998, vthf=0.72976, iref_ua=0.59125, settle_us=0.37, vcm_v=0.84998, vth_v=0.72976, idd_ua=3.9476, idd_own_ua=2.4675 |
| startup | ff_1v9_60c_high | ifin=4.4744e-07, ifin2=4.4744e-07, ifin3=2.2528e-07, ivdd=-3.1611e-06, vcmf=0.95002, vthf=0.81558, iref_ua=0.44744, settle_us=0.65, vcm_v=0.95002, vth_v=0.81558, idd_ua=3.1611, idd_own_ua=2.0409 |
| switch_ron | ss_1v7_m40c_low | ain_op_v=0.67709, ron_iso_op_kohm=31.689, ron_rst1_op_kohm=27.784, ron_rst2_op_kohm=18.811 |
| switch_ron | ff_1v7_60c_low | ain_op_v=0.94293, ron_iso_op_kohm=8.9772, ron_rst1_op_kohm=7.64, ron_rst2_op_kohm=1.2927 |
| switch_ron | ff_1v9_60c_high | ain_op_v=1.1429, ron_iso_op_kohm=4.8891, ron_rst1_op_kohm=4.1197, ron_rst2_op_kohm=0.61201 |
| schmitt_levels | ss_1v7_m40c_low | idd=2.2222e-06, ivth=1.3648e-07, vth1=0.69698, tc1=1.8597e-06, tt1=1.8726e-06, tt2=6.372e-06, vin2=0.6966, vth2=0.69698, tt3=1.1554e-05, vin3=0.67353, vth3=0.69717, tf3=1.6567e-05, vin3r=0.74693, vth3r=0.71315, tt4=2.122e-05, vin4=0.69473, vth4=0.69676, tc5=2.3802e-05, tt5=2.3816e-05, vin5=0.69748, vth5=0.6981, idd_ua=2.4722, ivth_na=136.48, tdelay_ns=12.915, vth_err_mv=-0.3829, trip_low_mv=-23.639, release_mv=33.776, hyst_mv=57.416, vth_err_s1_mv=-2.0357, vth_err_s4_mv=-0.6217 and 1 more |
| schmitt_levels | ff_1v7_60c_low | idd=2.0257e-06, ivth=1.2191e-07, vth1=0.6977, tc1=1.8556e-06, tt1=1.861e-06, tt2=6.2972e-06, vin2=0.69826, vth2=0.69772, tt3=1.1521e-05, vin3=0.67502, vth3=0.69789, tf3=1.6557e-05, vin3r=0.74648, vth3r=0.71216, tt4=2.1208e-05, vin4=0.69681, vth4=0.69754, tc5=2.3784e-05, tt5=2.3779e-05, vin5=0.69916, vth5=0.69878, idd_ua=2.2757, ivth_na=121.91, tdelay_ns=5.403, vth_err_mv=0.5395, trip_low_mv=-22.875, release_mv=34.315, hyst_mv=57.19, vth_err_s1_mv=-0.7299, vth_err_s4_mv=0.3765 |
| schmitt_levels | ff_1v9_60c_high | idd=2.0619e-06, ivth=1.0225e-07, vth1=0.78149, tc1=1.9467e-06, tt1=1.9493e-06, tt2=6.2308e-06, vin2=0.78254, vth2=0.78151, tt3=1.1554e-05, vin3=0.75633, vth3=0.78163, tf3=1.6626e-05, vin3r=0.83236, vth3r=0.79362, tt4=2.12e-05, vin4=0.78109, vth4=0.78131, tc5=2.3761e-05, tt5=2.3748e-05, vin5=0.78333, vth5=0.78246, idd_ua=2.3119, ivth_na=102.25, tdelay_ns=2.566, vth_err_mv=1.0273, trip_low_mv=-25.295, release_mv=38.742, hyst_mv=64.036, vth_err_s1_mv=-0.2196, vth_err_s4_mv=0.8694 |
