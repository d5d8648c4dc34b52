# small configuration for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[cell]]
name = "vga_core"
layout = "build/layout/vga_core.gds"

[[spec]]
name = "gain_span"
figure = "ac.span_db"
min = 30
unit = "dB"

[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 18
unit = "dB"

[[spec]]
name = "gain_linearity"
figure = "ac.lin_err_db"
max = 1.5
unit = "dB"

[[spec]]
name = "bandwidth"
figure = "bw.bw_mhz"
min = 1.0
unit = "MHz"

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 100
unit = "nV/rtHz"

[[spec]]
name = "thd_max_gain"
figure = "thd.thd_max_gain_db"
max = -40
unit = "dB"

[[spec]]
name = "thd_min_gain"
figure = "thd.thd_min_gain_db"
max = -40
unit = "dB"

[[spec]]
name = "output_cm"
figure = "cm.cm_err_mv"
max = 50
unit = "mV"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 1.0
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "output_cm_mismatch"
figure = "offset.cm_err_mv"
max = 50
unit = "mV"
samples = 3

[[spec]]
name = "offset_sigma"
figure = "offset.vos_out_mv"
unit = "mV"
samples = 3
statistic = "sigma"
stretch = true

[[spec]]
name = "offset_span"
figure = "offset.span_db"
min = 30
unit = "dB"
samples = 3

[[spec]]
name = "offset_gain_min"
figure = "offset.gain_min_db"
unit = "dB"
samples = 3
statistic = "sigma"
stretch = true

[[spec]]
name = "offset_gain_max"
figure = "offset.gain_max_db"
unit = "dB"
samples = 3
statistic = "sigma"
stretch = true

[[spec]]
name = "cm_loop_gain"
figure = "stability.cm_loop_gain_db"
min = 40
unit = "dB"

[[spec]]
name = "pm_vtoi_n"
figure = "stability.pm_vtoi_n_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_vtoi_p"
figure = "stability.pm_vtoi_p_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_ea_source"
figure = "stability.pm_ea_source_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_ea_drain"
figure = "stability.pm_ea_drain_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_boost"
figure = "stability.pm_boost_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_cmfb"
figure = "stability.pm_cmfb_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_boost_tail"
figure = "stability.pm_boost_tail_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_bias_servo"
figure = "stability.pm_bias_servo_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_bias_follower"
figure = "stability.pm_bias_follower_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 1.0
unit = "dB"
