# Crossings

Written by `make crossings` (measure/crossings.py) from fresh `signoff sim` runs of
crossings/albvga.toml, which adds the corners below to the five of signoff/albvga.toml. The whole
circuit is simulated with vga_core from the extraction of its drawn layout and the other
blocks as schematics (signoff's rows say "schematic" for such a run), and each block's
shortest bench is run once at each crossing. The amplifiers bench runs its 30 mismatch
samples there too. CI does not run these corners.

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
| ss_cold_high_supply | vga_bias | op | op_vov, met on the schematic: 398.709 mV (at least 300)<br>op_t_f, measured on the schematic: 0.996352 (no limit)<br>op_i_m, measured on the schematic: 9.85179 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 131.628 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 295.441 mV (no limit)<br>op_vov_high, missed on the schematic: 399.442 mV (at most 360)<br>op_vds_min, missed on the schematic: 18.3269 mV (at least 20)<br>op_triode_margin, met on the schematic: 85.104 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0738048 mV (at most 2) |
| ss_cold_high_supply | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 47.4096 dB (no limit)<br>vtoi_linearity, measured on the schematic: 1.4755 dB (no limit)<br>vtoi_y, measured on the schematic: 0.850333 (no limit) |
| ss_cold_high_supply | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3963625 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.4606473 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.4012788 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4688158 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0837547 mV (no limit) |
| ss_cold_high_supply | vga_core | cm | output_cm, met on the schematic: 1.79812 mV (at most 50) |
| ss_cold_high_supply | start-up | startup | startup_zero, met on the schematic: 9.52925e-14 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ff_hot_low_supply | vga_bias | op | op_vov, missed on the schematic: 290.299 mV (at least 300)<br>op_t_f, measured on the schematic: 0.993642 (no limit)<br>op_i_m, measured on the schematic: 9.70662 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 109.368 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 113.085 mV (no limit)<br>op_vov_high, met on the schematic: 290.94 mV (at most 360)<br>op_vds_min, missed on the schematic: 16.2344 mV (at least 20)<br>op_triode_margin, met on the schematic: 107.071 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0374046 mV (at most 2) |
| ff_hot_low_supply | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 38.5171 dB (no limit)<br>vtoi_linearity, measured on the schematic: 0.426084 dB (no limit)<br>vtoi_y, measured on the schematic: 0.66504 (no limit) |
| ff_hot_low_supply | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3832656 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.4418731 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3865404 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4521165 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0877691 mV (no limit) |
| ff_hot_low_supply | vga_core | cm | output_cm, met on the schematic: 2.4992 mV (at most 50) |
| ff_hot_low_supply | start-up | startup | startup_zero, met on the schematic: 6.42547e-06 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ss_cold_passives_low | vga_bias | op | op_vov, missed on the schematic: 283.926 mV (at least 300)<br>op_t_f, measured on the schematic: 0.995655 (no limit)<br>op_i_m, measured on the schematic: 9.25745 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 127.945 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 144.621 mV (no limit)<br>op_vov_high, met on the schematic: 284.521 mV (at most 360)<br>op_vds_min, missed on the schematic: 12.7069 mV (at least 20)<br>op_triode_margin, met on the schematic: 65.684 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0583541 mV (at most 2) |
| ss_cold_passives_low | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 48.1435 dB (no limit)<br>vtoi_linearity, measured on the schematic: 1.55699 dB (no limit)<br>vtoi_y, measured on the schematic: 0.867558 (no limit) |
| ss_cold_passives_low | vga_ea, vga_boost | amplifiers | the bench failed to run |
| ss_cold_passives_low | vga_core | cm | output_cm, met on the schematic: 1.37441 mV (at most 50) |
| ss_cold_passives_low | start-up | startup | startup_zero, met on the schematic: 2.05454e-13 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ss_hot_passives_low | vga_bias | op | op_vov, missed on the schematic: 271.726 mV (at least 300)<br>op_t_f, measured on the schematic: 0.994597 (no limit)<br>op_i_m, measured on the schematic: 9.62009 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 211.284 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 119.359 mV (no limit)<br>op_vov_high, met on the schematic: 271.836 mV (at most 360)<br>op_vds_min, missed on the schematic: 16.9139 mV (at least 20)<br>op_triode_margin, met on the schematic: 104.73 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0135382 mV (at most 2) |
| ss_hot_passives_low | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 38.4169 dB (no limit)<br>vtoi_linearity, measured on the schematic: 0.306611 dB (no limit)<br>vtoi_y, measured on the schematic: 0.660223 (no limit) |
| ss_hot_passives_low | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3880057 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.4528353 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3990196 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4682088 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.0622924 mV (no limit) |
| ss_hot_passives_low | vga_core | cm | output_cm, met on the schematic: 1.89899 mV (at most 50) |
| ss_hot_passives_low | start-up | startup | startup_zero, met on the schematic: 1.51155e-07 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01) |
| ff_cold_passives_high | vga_bias | op | op_vov, met on the schematic: 420.73 mV (at least 300)<br>op_t_f, measured on the schematic: 0.996285 (no limit)<br>op_i_m, measured on the schematic: 9.88611 uA (no limit)<br>op_amplifier_floor, measured on the schematic: 36.5169 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 321.205 mV (no limit)<br>op_vov_high, missed on the schematic: 421.185 mV (at most 360)<br>op_vds_min, missed on the schematic: 18.1309 mV (at least 20)<br>op_triode_margin, met on the schematic: 78.302 mV (at least 50)<br>op_vds_floor, met on the schematic: 0.0506507 mV (at most 2) |
| ff_cold_passives_high | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 47.0114 dB (no limit)<br>vtoi_linearity, measured on the schematic: 1.65984 dB (no limit)<br>vtoi_y, measured on the schematic: 0.845321 (no limit) |
| ff_cold_passives_high | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3820712 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.4309198 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3847267 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4467553 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 0.079565 mV (no limit) |
| ff_cold_passives_high | vga_core | cm | output_cm, met on the schematic: 2.26002 mV (at most 50) |
| ff_cold_passives_high | start-up | startup | startup_zero, met on the schematic: 2.67048e-11 uA (at most 0.01)<br>startup, met on the schematic: 0.999999 (at least 0.99, at most 1.01) |
| ff_hot_passives_high | vga_bias | op | op_vov, met on the schematic: 412.51 mV (at least 300)<br>op_t_f, measured on the schematic: 0.994605 (no limit)<br>op_i_m, measured on the schematic: 9.9847 uA (no limit)<br>op_amplifier_floor, measured on the schematic: -174.534 mV (no limit)<br>op_vtoi_margin, measured on the schematic: 113.503 mV (no limit)<br>op_vov_high, missed on the schematic: 416.948 mV (at most 360)<br>op_vds_min, met on the schematic: 22.9044 mV (at least 20)<br>op_triode_margin, met on the schematic: 146.706 mV (at least 50)<br>op_vds_floor, met on the schematic: 1.3296 mV (at most 2) |
| ff_hot_passives_high | vga_vtoi | vtoi | vtoi_span, measured on the schematic: 38.052 dB (no limit)<br>vtoi_linearity, measured on the schematic: 0.418982 dB (no limit)<br>vtoi_y, measured on the schematic: 0.656288 (no limit) |
| ff_hot_passives_high | vga_ea, vga_boost | amplifiers | amp_offset_ea_source, met on the schematic: 0.3811454 mV (at most 0.7), sigma of 30 samples<br>amp_offset_ea_drain, met on the schematic: 0.4340165 mV (at most 0.7), sigma of 30 samples<br>amp_offset_boost_p, met on the schematic: 0.3858118 mV (at most 1), sigma of 30 samples<br>amp_offset_boost_n, met on the schematic: 0.4501201 mV (at most 1), sigma of 30 samples<br>amp_offset_systematic, measured on the schematic: 11.8765 mV (no limit) |
| ff_hot_passives_high | vga_core | cm | output_cm, met on the schematic: 3.16759 mV (at most 50) |
| ff_hot_passives_high | start-up | startup | startup_zero, met on the schematic: 3.11558e-06 uA (at most 0.01)<br>startup, met on the schematic: 1 (at least 0.99, at most 1.01) |

Rows missed or benches failed: 12.
