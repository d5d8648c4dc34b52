# Crossings

Written by `make crossings` (measure/crossings.py) from fresh `signoff sim` runs of
crossings/albvga.toml, which adds the corners below to the five of signoff/albvga.toml. The whole
circuit is simulated with vga_core from the extraction of its drawn layout and the other
blocks as schematics (signoff's rows say "schematic" for such a run). Each block's
shortest bench, the benches of the specification's binding rows (ac, bw, noise, thd and cm)
and the stability bench are run once at each crossing, and the amplifiers bench runs its 30 mismatch samples
there too. CI judges the binding rows, the overdrive and the loops at these corners through
signoff/albvga_crossings.toml.

| corner | conditions |
|---|---|
| ss_cold_high_supply | ss, 1.98 V, -40 C, resistors and capacitors high |
| ff_hot_low_supply | ff, 1.62 V, 85 C, resistors and capacitors low |
| ss_cold_passives_low | ss, 1.62 V, -40 C, resistors and capacitors low |
| ss_hot_passives_low | ss, 1.62 V, 85 C, resistors and capacitors low |
| ff_cold_passives_high | ff, 1.98 V, -40 C, resistors and capacitors high |
| ff_hot_passives_high | ff, 1.98 V, 85 C, resistors and capacitors high |

| corner | block | bench | rows |
|---|---|---|---|
| ss_cold_high_supply | vga_bias | op | op_vov, met on the schematic: 349.924 mV (at least 300)<br>op_t_f, measured on the schematic: 0.995751 (no limit)<br>op_i_m, measured on the schematic: 9.86279 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 183.03 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 295.441 mV (no limit)<br>op_vov_high, met on the schematic: 350.485 mV (at most 360)<br>op_vds_min, missed on the schematic: 18.2477 mV (at least 20)<br>op_triode_margin, missed on the schematic: 48.525 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0648239 mV (at most 2)<br>op_i_m_margin, met on the schematic: 506.313 mV (at least 50)<br>op_fold_margin, met on the schematic: 308.425 mV (at least 50) |
| ss_cold_high_supply | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 47.43 dB (no limit)<br>vtoi_linearity, measured on the schematic: 1.4764 dB (no limit)<br>vtoi_y, measured on the schematic: 0.850756 (no limit)<br>vtoi_kappa, met on the schematic: 1.17983 (at least 1.1, at most 1.3) |
| ss_cold_high_supply | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3619784 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.3531756 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.4019661 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4186518 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0909801 mV (no limit) |
| ss_cold_high_supply | vga_core | cm | output_cm, met on the schematic: 1.80621 mV (at most 50)<br>output_cm_low, measured on the schematic: -1.80621 mV (no limit)<br>output_cm_high, measured on the schematic: -0.82605 mV (no limit) |
| ss_cold_high_supply | start-up | startup | the bench failed to run |
| ss_cold_high_supply | whole circuit | ac | gain_span, met on the schematic: 44.51 dB (at least 30)<br>gain_max, met on the schematic: 36.0744 dB (at least 18)<br>gain_linearity, met on the schematic: 1.16456 dB (at most 1.5)<br>gain_span_stretch, met on the schematic: 44.51 dB (at least 40)<br>gain_slope, measured on the schematic: 66.8494 dB/V (no limit) |
| ss_cold_high_supply | whole circuit | bw | bandwidth, met on the schematic: 1.20399 MHz (at least 1) |
| ss_cold_high_supply | whole circuit | noise | noise, met on the schematic: 22.2465 nV/rtHz (at most 100)<br>noise_stretch, met on the schematic: 22.2465 nV/rtHz (at most 50) |
| ss_cold_high_supply | whole circuit | thd | thd_max_gain, met on the schematic: -72.375 dB (at most -40)<br>thd_min_gain, met on the schematic: -44.4192 dB (at most -40) |
| ss_cold_high_supply | every loop | stability | pm_vtoi_n, met on the schematic: 73.5401 deg (at least 45)<br>pm_vtoi_p, met on the schematic: 75.9005 deg (at least 45)<br>pm_ea_source, met on the schematic: 81.9127 deg (at least 45)<br>pm_ea_drain, met on the schematic: 84.8594 deg (at least 45)<br>pm_boost, met on the schematic: 107.593 deg (at least 45)<br>pm_cmfb, met on the schematic: 57.742 deg (at least 45)<br>cm_loop_gain, met on the schematic: 70.6548 dB (at least 40)<br>pm_bias_servo, met on the schematic: 78.3836 deg (at least 45)<br>pm_bias_follower, met on the schematic: 62.4297 deg (at least 45)<br>pm_boost_cm, met on the schematic: 95.5165 deg (at least 45)<br>pm_boost_dm, met on the schematic: 96.5877 deg (at least 45) |
| ff_hot_low_supply | vga_bias | op | op_vov, met on the schematic: 344.328 mV (at least 300)<br>op_t_f, measured on the schematic: 0.992818 (no limit)<br>op_i_m, measured on the schematic: 9.73658 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 317.265 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 113.085 mV (no limit)<br>op_vov_high, met on the schematic: 344.743 mV (at most 360)<br>op_vds_min, missed on the schematic: 16.3068 mV (at least 20)<br>op_triode_margin, met on the schematic: 147.427 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0377539 mV (at most 2)<br>op_i_m_margin, met on the schematic: 267.678 mV (at least 50)<br>op_fold_margin, met on the schematic: 134.25 mV (at least 50) |
| ff_hot_low_supply | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 38.5026 dB (no limit)<br>vtoi_linearity, measured on the schematic: 0.425605 dB (no limit)<br>vtoi_y, measured on the schematic: 0.664781 (no limit)<br>vtoi_kappa, met on the schematic: 1.15382 (at least 1.1, at most 1.3) |
| ff_hot_low_supply | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3498707 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.3203863 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3941323 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.404362 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0481993 mV (no limit) |
| ff_hot_low_supply | vga_core | cm | output_cm, met on the schematic: 2.50862 mV (at most 50)<br>output_cm_low, measured on the schematic: -2.50862 mV (no limit)<br>output_cm_high, measured on the schematic: -1.36592 mV (no limit) |
| ff_hot_low_supply | start-up | startup | startup_zero, met on the schematic: 0.00118919 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01)<br>startup_reference_zero, met on the schematic: 0.00124812 uA (at most 0.01)<br>startup_reference, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ff_hot_low_supply | whole circuit | ac | gain_span, met on the schematic: 36.7956 dB (at least 30)<br>gain_max, met on the schematic: 20.0704 dB (at least 18)<br>gain_linearity, met on the schematic: 0.608767 dB (at most 1.5)<br>gain_span_stretch, missed on the schematic: 36.7956 dB (at least 40)<br>gain_slope, measured on the schematic: 53.7091 dB/V (no limit) |
| ff_hot_low_supply | whole circuit | bw | bandwidth, met on the schematic: 2.02765 MHz (at least 1) |
| ff_hot_low_supply | whole circuit | noise | noise, met on the schematic: 78.8125 nV/rtHz (at most 100)<br>noise_stretch, missed on the schematic: 78.8125 nV/rtHz (at most 50) |
| ff_hot_low_supply | whole circuit | thd | thd_max_gain, met on the schematic: -70.816 dB (at most -40)<br>thd_min_gain, met on the schematic: -43.264 dB (at most -40) |
| ff_hot_low_supply | every loop | stability | pm_vtoi_n, met on the schematic: 75.0495 deg (at least 45)<br>pm_vtoi_p, met on the schematic: 91.0997 deg (at least 45)<br>pm_ea_source, met on the schematic: 76.4214 deg (at least 45)<br>pm_ea_drain, met on the schematic: 90.5871 deg (at least 45)<br>pm_boost, met on the schematic: 86.6223 deg (at least 45)<br>pm_cmfb, met on the schematic: 64.9886 deg (at least 45)<br>cm_loop_gain, met on the schematic: 62.6127 dB (at least 40)<br>pm_bias_servo, met on the schematic: 78.3643 deg (at least 45)<br>pm_bias_follower, met on the schematic: 64.4888 deg (at least 45)<br>pm_boost_cm, met on the schematic: 60.0552 deg (at least 45)<br>pm_boost_dm, met on the schematic: 88.4393 deg (at least 45) |
| ss_cold_passives_low | vga_bias | op | op_vov, met on the schematic: 347.343 mV (at least 300)<br>op_t_f, measured on the schematic: 0.994981 (no limit)<br>op_i_m, measured on the schematic: 9.23457 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 92.8515 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 144.621 mV (no limit)<br>op_vov_high, met on the schematic: 348.16 mV (at most 360)<br>op_vds_min, missed on the schematic: 12.7916 mV (at least 20)<br>op_triode_margin, met on the schematic: 112.978 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0541829 mV (at most 2)<br>op_i_m_margin, met on the schematic: 154.233 mV (at least 50)<br>op_fold_margin, met on the schematic: 401.366 mV (at least 50) |
| ss_cold_passives_low | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 48.1167 dB (no limit)<br>vtoi_linearity, measured on the schematic: 1.55535 dB (no limit)<br>vtoi_y, measured on the schematic: 0.866982 (no limit)<br>vtoi_kappa, met on the schematic: 1.20952 (at least 1.1, at most 1.3) |
| ss_cold_passives_low | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3559061 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.3519051 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.4029076 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4199998 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0716954 mV (no limit) |
| ss_cold_passives_low | vga_core | cm | output_cm, met on the schematic: 1.38445 mV (at most 50)<br>output_cm_low, measured on the schematic: -1.38445 mV (no limit)<br>output_cm_high, measured on the schematic: -0.614001 mV (no limit) |
| ss_cold_passives_low | start-up | startup | startup_zero, met on the schematic: 2.07298e-10 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01)<br>startup_reference_zero, met on the schematic: 2.26461e-10 uA (at most 0.01)<br>startup_reference, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ss_cold_passives_low | whole circuit | ac | gain_span, met on the schematic: 45.7276 dB (at least 30)<br>gain_max, met on the schematic: 33.5111 dB (at least 18)<br>gain_linearity, met on the schematic: 1.31082 dB (at most 1.5)<br>gain_span_stretch, met on the schematic: 45.7276 dB (at least 40)<br>gain_slope, measured on the schematic: 68.6482 dB/V (no limit) |
| ss_cold_passives_low | whole circuit | bw | bandwidth, met on the schematic: 1.22123 MHz (at least 1) |
| ss_cold_passives_low | whole circuit | noise | noise, met on the schematic: 31.6365 nV/rtHz (at most 100)<br>noise_stretch, met on the schematic: 31.6365 nV/rtHz (at most 50) |
| ss_cold_passives_low | whole circuit | thd | thd_max_gain, met on the schematic: -72.3605 dB (at most -40)<br>thd_min_gain, met on the schematic: -44.3899 dB (at most -40) |
| ss_cold_passives_low | every loop | stability | pm_vtoi_n, met on the schematic: 68.7776 deg (at least 45)<br>pm_vtoi_p, met on the schematic: 76.942 deg (at least 45)<br>pm_ea_source, met on the schematic: 82.3447 deg (at least 45)<br>pm_ea_drain, met on the schematic: 86.3058 deg (at least 45)<br>pm_boost, met on the schematic: 93.7563 deg (at least 45)<br>pm_cmfb, met on the schematic: 50.4189 deg (at least 45)<br>cm_loop_gain, met on the schematic: 71.7378 dB (at least 40)<br>pm_bias_servo, met on the schematic: 80.3347 deg (at least 45)<br>pm_bias_follower, met on the schematic: 56.1737 deg (at least 45)<br>pm_boost_cm, met on the schematic: 71.4323 deg (at least 45)<br>pm_boost_dm, met on the schematic: 90.5078 deg (at least 45) |
| ss_hot_passives_low | vga_bias | op | op_vov, met on the schematic: 342.878 mV (at least 300)<br>op_t_f, measured on the schematic: 0.99357 (no limit)<br>op_i_m, measured on the schematic: 9.65521 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 325.898 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 119.359 mV (no limit)<br>op_vov_high, met on the schematic: 343.095 mV (at most 360)<br>op_vds_min, missed on the schematic: 17.005 mV (at least 20)<br>op_triode_margin, met on the schematic: 157.45 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0199166 mV (at most 2)<br>op_i_m_margin, met on the schematic: 247.12 mV (at least 50)<br>op_fold_margin, met on the schematic: 287.343 mV (at least 50) |
| ss_hot_passives_low | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 38.3992 dB (no limit)<br>vtoi_linearity, measured on the schematic: 0.306384 dB (no limit)<br>vtoi_y, measured on the schematic: 0.659911 (no limit)<br>vtoi_kappa, met on the schematic: 1.14287 (at least 1.1, at most 1.3) |
| ss_hot_passives_low | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3532681 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.344046 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.4007674 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4171435 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0429265 mV (no limit) |
| ss_hot_passives_low | vga_core | cm | output_cm, met on the schematic: 1.90556 mV (at most 50)<br>output_cm_low, measured on the schematic: -1.90556 mV (no limit)<br>output_cm_high, measured on the schematic: -0.993327 mV (no limit) |
| ss_hot_passives_low | start-up | startup | startup_zero, met on the schematic: 2.81397e-05 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01)<br>startup_reference_zero, met on the schematic: 2.96423e-05 uA (at most 0.01)<br>startup_reference, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ss_hot_passives_low | whole circuit | ac | gain_span, met on the schematic: 36.4029 dB (at least 30)<br>gain_max, met on the schematic: 24.1258 dB (at least 18)<br>gain_linearity, met on the schematic: 0.479672 dB (at most 1.5)<br>gain_span_stretch, missed on the schematic: 36.4029 dB (at least 40)<br>gain_slope, measured on the schematic: 52.8802 dB/V (no limit) |
| ss_hot_passives_low | whole circuit | bw | bandwidth, met on the schematic: 1.44598 MHz (at least 1) |
| ss_hot_passives_low | whole circuit | noise | noise, met on the schematic: 77.3174 nV/rtHz (at most 100)<br>noise_stretch, missed on the schematic: 77.3174 nV/rtHz (at most 50) |
| ss_hot_passives_low | whole circuit | thd | thd_max_gain, met on the schematic: -75.1409 dB (at most -40)<br>thd_min_gain, met on the schematic: -43.9393 dB (at most -40) |
| ss_hot_passives_low | every loop | stability | pm_vtoi_n, met on the schematic: 78.7542 deg (at least 45)<br>pm_vtoi_p, met on the schematic: 89.7228 deg (at least 45)<br>pm_ea_source, met on the schematic: 81.7221 deg (at least 45)<br>pm_ea_drain, met on the schematic: 91.2116 deg (at least 45)<br>pm_boost, met on the schematic: 86.752 deg (at least 45)<br>pm_cmfb, met on the schematic: 54.8512 deg (at least 45)<br>cm_loop_gain, met on the schematic: 69.218 dB (at least 40)<br>pm_bias_servo, met on the schematic: 78.4407 deg (at least 45)<br>pm_bias_follower, met on the schematic: 60.279 deg (at least 45)<br>pm_boost_cm, met on the schematic: 62.5035 deg (at least 45)<br>pm_boost_dm, met on the schematic: 88.252 deg (at least 45) |
| ff_cold_passives_high | vga_bias | op | op_vov, met on the schematic: 349.182 mV (at least 300)<br>op_t_f, measured on the schematic: 0.995685 (no limit)<br>op_i_m, measured on the schematic: 9.94047 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 162.624 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 321.204 mV (no limit)<br>op_vov_high, met on the schematic: 349.405 mV (at most 360)<br>op_vds_min, missed on the schematic: 18.0067 mV (at least 20)<br>op_triode_margin, missed on the schematic: 24.128 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0394043 mV (at most 2)<br>op_i_m_margin, met on the schematic: 526.657 mV (at least 50)<br>op_fold_margin, met on the schematic: 153.216 mV (at least 50) |
| ff_cold_passives_high | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 47.0435 dB (no limit)<br>vtoi_linearity, measured on the schematic: 1.66215 dB (no limit)<br>vtoi_y, measured on the schematic: 0.846003 (no limit)<br>vtoi_kappa, met on the schematic: 1.18019 (at least 1.1, at most 1.3) |
| ff_cold_passives_high | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3536507 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.3185707 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3932485 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4013694 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.09044 mV (no limit) |
| ff_cold_passives_high | vga_core | cm | output_cm, met on the schematic: 2.32498 mV (at most 50)<br>output_cm_low, measured on the schematic: -2.32498 mV (no limit)<br>output_cm_high, measured on the schematic: -1.26148 mV (no limit) |
| ff_cold_passives_high | start-up | startup | startup_zero, met on the schematic: 9.52324e-08 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01)<br>startup_reference_zero, met on the schematic: 1.03162e-07 uA (at most 0.01)<br>startup_reference, met on the schematic: 0.999999 (at least 0.99, at most 1.01) |
| ff_cold_passives_high | whole circuit | ac | gain_span, met on the schematic: 43.9331 dB (at least 30)<br>gain_max, met on the schematic: 32.4962 dB (at least 18)<br>gain_linearity, met on the schematic: 1.27157 dB (at most 1.5)<br>gain_span_stretch, met on the schematic: 43.9331 dB (at least 40)<br>gain_slope, measured on the schematic: 66.3216 dB/V (no limit) |
| ff_cold_passives_high | whole circuit | bw | bandwidth, met on the schematic: 1.60579 MHz (at least 1) |
| ff_cold_passives_high | whole circuit | noise | noise, met on the schematic: 24.435 nV/rtHz (at most 100)<br>noise_stretch, met on the schematic: 24.435 nV/rtHz (at most 50) |
| ff_cold_passives_high | whole circuit | thd | thd_max_gain, met on the schematic: -67.7796 dB (at most -40)<br>thd_min_gain, met on the schematic: -42.5714 dB (at most -40) |
| ff_cold_passives_high | every loop | stability | pm_vtoi_n, met on the schematic: 67.9325 deg (at least 45)<br>pm_vtoi_p, met on the schematic: 76.4487 deg (at least 45)<br>pm_ea_source, met on the schematic: 78.7786 deg (at least 45)<br>pm_ea_drain, met on the schematic: 84.1416 deg (at least 45)<br>pm_boost, met on the schematic: 106.771 deg (at least 45)<br>pm_cmfb, met on the schematic: 64.7965 deg (at least 45)<br>cm_loop_gain, met on the schematic: 68.3827 dB (at least 40)<br>pm_bias_servo, met on the schematic: 78.1948 deg (at least 45)<br>pm_bias_follower, met on the schematic: 65.8706 deg (at least 45)<br>pm_boost_cm, met on the schematic: 92.8372 deg (at least 45)<br>pm_boost_dm, met on the schematic: 96.9142 deg (at least 45) |
| ff_hot_passives_high | vga_bias | op | op_vov, met on the schematic: 347.924 mV (at least 300)<br>op_t_f, measured on the schematic: 0.994005 (no limit)<br>op_i_m, measured on the schematic: 10.1751 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 239.589 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 113.503 mV (no limit)<br>op_vov_high, met on the schematic: 348.998 mV (at most 360)<br>op_vds_min, met on the schematic: 22.7985 mV (at least 20)<br>op_triode_margin, met on the schematic: 93.735 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0465765 mV (at most 2)<br>op_i_m_margin, met on the schematic: 620.936 mV (at least 50)<br>op_fold_margin, missed on the schematic: 45.736 mV (at least 50) |
| ff_hot_passives_high | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 38.0702 dB (no limit)<br>vtoi_linearity, measured on the schematic: 0.419625 dB (no limit)<br>vtoi_y, measured on the schematic: 0.656612 (no limit)<br>vtoi_kappa, met on the schematic: 1.13356 (at least 1.1, at most 1.3) |
| ff_hot_passives_high | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.354634 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.3228394 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3935507 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4035087 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0596157 mV (no limit) |
| ff_hot_passives_high | vga_core | cm | output_cm, met on the schematic: 3.18775 mV (at most 50)<br>output_cm_low, measured on the schematic: -3.18775 mV (no limit)<br>output_cm_high, measured on the schematic: -1.7674 mV (no limit) |
| ff_hot_passives_high | start-up | startup | startup_zero, met on the schematic: 0.00123341 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01)<br>startup_reference_zero, met on the schematic: 0.00129228 uA (at most 0.01)<br>startup_reference, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ff_hot_passives_high | whole circuit | ac | gain_span, met on the schematic: 35.8801 dB (at least 30)<br>gain_max, met on the schematic: 23.1985 dB (at least 18)<br>gain_linearity, met on the schematic: 0.675405 dB (at most 1.5)<br>gain_span_stretch, missed on the schematic: 35.8801 dB (at least 40)<br>gain_slope, measured on the schematic: 52.3804 dB/V (no limit) |
| ff_hot_passives_high | whole circuit | bw | bandwidth, met on the schematic: 1.90803 MHz (at least 1) |
| ff_hot_passives_high | whole circuit | noise | noise, met on the schematic: 58.4775 nV/rtHz (at most 100)<br>noise_stretch, missed on the schematic: 58.4775 nV/rtHz (at most 50) |
| ff_hot_passives_high | whole circuit | thd | thd_max_gain, met on the schematic: -70.2004 dB (at most -40)<br>thd_min_gain, met on the schematic: -43.3487 dB (at most -40) |
| ff_hot_passives_high | every loop | stability | pm_vtoi_n, met on the schematic: 78.5165 deg (at least 45)<br>pm_vtoi_p, met on the schematic: 94.355 deg (at least 45)<br>pm_ea_source, met on the schematic: 78.0307 deg (at least 45)<br>pm_ea_drain, met on the schematic: 89.2934 deg (at least 45)<br>pm_boost, met on the schematic: 99.2837 deg (at least 45)<br>pm_cmfb, met on the schematic: 70.1005 deg (at least 45)<br>cm_loop_gain, met on the schematic: 61.1982 dB (at least 40)<br>pm_bias_servo, met on the schematic: 79.1432 deg (at least 45)<br>pm_bias_follower, met on the schematic: 71.214 deg (at least 45)<br>pm_boost_cm, met on the schematic: 82.0961 deg (at least 45)<br>pm_boost_dm, met on the schematic: 93.3371 deg (at least 45) |

Rows missed or benches failed: 15.
