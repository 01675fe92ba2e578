# Crossings record

Written by `make crossings` (jestr/crossings.py) on 2026-12-23 from the schematic netlists, with `signoff sim crossings/jestr_crossings.toml BENCH --corner ... --samples 0`. Corner names give the process, the supply, the temperature and the passives' corner (res and cap together). The quantum bench runs at every crossing and the block benches at the three that the specification names. Nothing here is judged.

| bench | corner | figures printed |
|---|---|---|
| quantum | ss_1v7_m40c_low | fine_fc=1.0648, vcm_step_mv=0.098, threshold_mv=114.7, coarse_fc=3.9852, trip_peak_vdd=0.974..0.992, trip_width_ns=4.5..4.8 |
| quantum | ss_1v7_m40c_high | fine_fc=1.4979, vcm_step_mv=0.08, threshold_mv=114.8, coarse_fc=5.5184, trip_peak_vdd=0.973..0.987, trip_width_ns=4.9..5.1 |
| quantum | ss_1v7_60c_low | fine_fc=1.0101, vcm_step_mv=0.099, threshold_mv=114.7, coarse_fc=3.949, trip_peak_vdd=0.73..0.937, trip_width_ns=3.8..4.2 |
| quantum | ss_1v7_60c_high | fine_fc=1.4009, vcm_step_mv=0.081, threshold_mv=114.9, coarse_fc=5.4061, trip_peak_vdd=0.91..0.931, trip_width_ns=4.2..4.5 |
| quantum | ss_1v9_m40c_low | fine_fc=1.1423, vcm_step_mv=0.12, threshold_mv=128.3, coarse_fc=4.3776, trip_peak_vdd=0.985..0.99, trip_width_ns=4..4.1 |
| quantum | ss_1v9_m40c_high | fine_fc=1.6079, vcm_step_mv=0.097, threshold_mv=128.4, coarse_fc=6.054, trip_peak_vdd=0.984..0.988, trip_width_ns=4.2..4.3 |
| quantum | ss_1v9_60c_low | fine_fc=1.1699, vcm_step_mv=0.115, threshold_mv=128.3, coarse_fc=4.517, trip_peak_vdd=0.905..0.914, trip_width_ns=3.6..3.7 |
| quantum | ss_1v9_60c_high | fine_fc=1.6023, vcm_step_mv=0.094, threshold_mv=128.4, coarse_fc=6.0547, trip_peak_vdd=0.902..0.912, trip_width_ns=3.9 |
| quantum | ff_1v7_m40c_low | fine_fc=1.1332, vcm_step_mv=0.109, threshold_mv=114.8, coarse_fc=4.1548, trip_peak_vdd=0.98..0.992, trip_width_ns=4.1..4.2 |
| quantum | ff_1v7_m40c_high | fine_fc=1.7191, vcm_step_mv=0.089, threshold_mv=114.9, coarse_fc=6.1562, trip_peak_vdd=0.993..0.994, trip_width_ns=4.5..4.6 |
| quantum | ff_1v7_60c_low | fine_fc=1.1144, vcm_step_mv=0.105, threshold_mv=114.8, coarse_fc=4.2144, trip_peak_vdd=0.914..0.92, trip_width_ns=3.7..3.8 |
| quantum | ff_1v7_60c_high | fine_fc=1.6042, vcm_step_mv=0.085, threshold_mv=114.9, coarse_fc=5.8805, trip_peak_vdd=0.919..0.926, trip_width_ns=4..4.1 |
| quantum | ff_1v9_m40c_low | fine_fc=1.2631, vcm_step_mv=0.124, threshold_mv=128.3, coarse_fc=4.6848, trip_peak_vdd=0.976..0.979, trip_width_ns=3.8..3.9 |
| quantum | ff_1v9_m40c_high | the post of bench quantum exited with 2: jestr.measure quantum: segment 5.00..25.00 us holds 0 resets; the quantum needs at least 3 (two intervals from the second reset on); see build/crossings/quantum/spec/quantum/ff_1v9_m40c_high/post.log |
| quantum | ff_1v9_60c_low | fine_fc=1.3253, vcm_step_mv=0.118, threshold_mv=128.3, coarse_fc=4.9395, trip_peak_vdd=0.89..0.897, trip_width_ns=3.6 |
| quantum | ff_1v9_60c_high | fine_fc=1.859, vcm_step_mv=0.096, threshold_mv=128.4, coarse_fc=6.7501, trip_peak_vdd=0.895..0.901, trip_width_ns=3.8..3.9 |
| preamp_loop | ss_1v7_m40c_low | aout_v=0.6768, ain_v=0.67709, rps_gohm=20.018, idd_ua=4.7627, headroom_mv=78.799, vds_min_mv=304.33, ugf=5.6334e+05, phu=-83.68, g01=68.186, f180=2.4965e+07, gm180=-34.431, g1k=51.313, ugfr=4.4697e+06, phr=-98.198, f180r=1.674e+07, gm180r=-15.084, loop_gain_db=68.186, loop_gain_1k_db=51.313, pm_deg=96.32, ugf_khz=563.34, pm_reset_deg=81.802, ugf_reset_khz=4469.7, gain_margin_db=34.431, gain_margin_reset_db=15.084 |
| preamp_loop | ff_1v7_60c_low | aout_v=0.95905, ain_v=0.94293, rps_gohm=19.989, idd_ua=4.5508, headroom_mv=191.72, vds_min_mv=291.93, ugf=4.2121e+05, phu=-86.138, g01=71.445, f180=2.4461e+07, gm180=-37.976, g1k=51.695, ugfr=2.6549e+06, phr=-92.29, f180r=1.5803e+07, gm180r=-18.487, loop_gain_db=71.445, loop_gain_1k_db=51.696, pm_deg=93.862, ugf_khz=421.21, pm_reset_deg=87.71, ugf_reset_khz=2654.9, gain_margin_db=37.976, gain_margin_reset_db=18.487 |
| preamp_loop | ff_1v9_60c_high | aout_v=1.1598, ain_v=1.1429, rps_gohm=19.976, idd_ua=4.5748, headroom_mv=219.56, vds_min_mv=291.17, ugf=4.2591e+05, phu=-81.978, g01=72.122, f180=1.7687e+07, gm180=-32.068, g1k=51.832, ugfr=2.8484e+06, phr=-88.247, f180r=1.4729e+07, gm180r=-17.16, loop_gain_db=72.122, loop_gain_1k_db=51.832, pm_deg=98.022, ugf_khz=425.91, pm_reset_deg=91.753, ugf_reset_khz=2848.4, gain_margin_db=32.068, gain_margin_reset_db=17.16 |
| gain_loop | ss_1v7_m40c_low | gout_v=0.84993, vcm_v=0.85, gout_reset_v=0.84991, rpseudo_gohm=28.932, idd_ua=4.5558, f_i=1.282e+06, ph_i=-114.55, f_r=4.0272e+06, ph_r=-126.26, lg_i=47.027, a0_r=73.552, loop_gain_db=47.028, a2_gain_db=73.552, pm_deg=65.452, ugf_mhz=1.282, pm_reset_deg=53.737, ugf_reset_mhz=4.0272 |
| gain_loop | ff_1v7_60c_low | gout_v=0.85044, vcm_v=0.85, gout_reset_v=0.84995, rpseudo_gohm=33.731, idd_ua=4.477, f_i=1.0733e+06, ph_i=-112.87, f_r=3.6059e+06, ph_r=-107.96, lg_i=46.303, a0_r=73.632, loop_gain_db=46.303, a2_gain_db=73.632, pm_deg=67.129, ugf_mhz=1.0733, pm_reset_deg=72.035, ugf_reset_mhz=3.6059 |
| gain_loop | ff_1v9_60c_high | gout_v=0.95048, vcm_v=0.95, gout_reset_v=0.94998, rpseudo_gohm=34.176, idd_ua=4.5316, f_i=7.9997e+05, ph_i=-111.58, f_r=2.7845e+06, ph_r=-104.4, lg_i=46.704, a0_r=74.179, loop_gain_db=46.704, a2_gain_db=74.179, pm_deg=68.425, ugf_mhz=0.79997, pm_reset_deg=75.598, ugf_reset_mhz=2.7845 |
| startup | ss_1v7_m40c_low | ifin=5.2173e-07, ifin2=5.2173e-07, ifin3=2.5905e-07, ivdd=-3.9858e-06, vcmf=0.84998, vthf=0.7635, iref_ua=0.52173, settle_us=1.57, vcm_v=0.84998, vth_v=0.7635, idd_ua=3.9858, idd_own_ua=2.6833 |
| startup | ff_1v7_60c_low | ifin=5.9125e-07, ifin2=5.9125e-07, ifin3=2.9756e-07, ivdd=-3.9476e-06, vcmf=0.84998, vthf=0.76346, iref_ua=0.59125, settle_us=0.37, vcm_v=0.84998, vth_v=0.76345, idd_ua=3.9476, idd_own_ua=2.4675 |
| startup | ff_1v9_60c_high | ifin=4.4744e-07, ifin2=4.4744e-07, ifin3=2.2528e-07, ivdd=-3.1611e-06, vcmf=0.95002, vthf=0.85325, iref_ua=0.44744, settle_us=0.65, vcm_v=0.95002, vth_v=0.85325, idd_ua=3.1611, idd_own_ua=2.0409 |
| switch_ron | ss_1v7_m40c_low | ron_max_kohm=89.311..478.37, ron_iso_max_kohm=478.37, ron_rst1_max_kohm=437.54, ron_rst2_max_kohm=89.311, ron_iso_op_kohm=28.759, ron_rst1_op_kohm=25.153, ron_rst2_op_kohm=80.821, ain_op_v=0.67709, ain_leak_pa=-0.013926 |
| switch_ron | ff_1v7_60c_low | ron_max_kohm=1.8728..8.9772, ron_iso_max_kohm=8.9772, ron_rst1_max_kohm=7.64, ron_rst2_max_kohm=1.8728, ron_iso_op_kohm=8.9772, ron_rst1_op_kohm=7.64, ron_rst2_op_kohm=1.7478, ain_op_v=0.94293, ain_leak_pa=0.99669 |
| switch_ron | ff_1v9_60c_high | ron_max_kohm=1.1172..4.8887, ron_iso_max_kohm=4.8887, ron_rst1_max_kohm=4.1197, ron_rst2_max_kohm=1.1172, ron_iso_op_kohm=4.8887, ron_rst1_op_kohm=4.1197, ron_rst2_op_kohm=0.79925, ain_op_v=1.1429, ain_leak_pa=1.0577 |
| schmitt_levels | ss_1v7_m40c_low | idd=2.1628e-06, ivth=1.4172e-07, vth1=0.72391, tc1=2.0243e-06, tt1=2.0444e-06, tt2=7.1528e-06, vin2=0.72326, vth2=0.72389, tt3=1.1851e-05, vin3=0.69943, vth3=0.72406, tt4=1.7036e-05, vin4=0.77288, vth4=0.74009, tt5=2.1321e-05, vin5=0.72147, vth5=0.7237, tt6=2.4219e-05, vin6=0.72349, vth6=0.72436, tc6=2.419e-05, idd_ua=2.4128, ivth_na=141.72, tdelay_ns=20.084, vth_err_mv=-0.6324, trip_low_mv=-24.625, release_mv=32.791, hyst_mv=57.416, vth_err_s1_mv=-2.2307, vth_err_s4_mv=-0.8764 and 1 more |
| schmitt_levels | ff_1v7_60c_low | idd=1.9569e-06, ivth=1.2662e-07, vth1=0.72467, tc1=2.0182e-06, tt1=2.0308e-06, tt2=7.0545e-06, vin2=0.72477, vth2=0.72465, tt3=1.1812e-05, vin3=0.70062, vth3=0.72481, tt4=1.7014e-05, vin4=0.77222, vth4=0.73913, tt5=2.1308e-05, vin5=0.72314, vth5=0.72448, tt6=2.4168e-05, vin6=0.72504, vth6=0.72513, tc6=2.4166e-05, idd_ua=2.2069, ivth_na=126.62, tdelay_ns=12.596, vth_err_mv=0.117, trip_low_mv=-24.192, release_mv=33.093, hyst_mv=57.284, vth_err_s1_mv=-1.3392, vth_err_s4_mv=-0.0829 and 1 more |
| schmitt_levels | ff_1v9_60c_high | idd=2.0068e-06, ivth=1.062e-07, vth1=0.81169, tc1=2.1236e-06, tt1=2.1334e-06, tt2=6.9674e-06, vin2=0.81211, vth2=0.81168, tt3=1.1868e-05, vin3=0.78489, vth3=0.81179, tt4=1.7105e-05, vin4=0.86103, vth4=0.82382, tt5=2.1297e-05, vin5=0.81049, vth5=0.81149, tt6=2.4126e-05, vin6=0.81235, vth6=0.81211, tc6=2.4131e-05, idd_ua=2.2568, ivth_na=106.2, tdelay_ns=9.853, vth_err_mv=0.4316, trip_low_mv=-26.901, release_mv=37.208, hyst_mv=64.109, vth_err_s1_mv=-0.998, vth_err_s4_mv=0.2397 |
