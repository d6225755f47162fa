[[corner]]
name = "tt"
process = "tt"
vdd = 0.9
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.9
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 0.9
temp = 85

[[spec]]
name = "comparator_offset_sigma"
figure = "comparator_offset.offset_mv"
max = 5
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "comparator_noise"
figure = "comparator_noise.noise_lsb"
max = 0.3
unit = "LSB rms"

[[spec]]
name = "comparator_offset_difference"
figure = "comparator_offset.difference_mv"
max = 0.1
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "comparator_margin_tail"
figure = "comparator_op.tail_excess_mv"
min = 0
unit = "mV"

[[spec]]
name = "comparator_margin_pair"
figure = "comparator_op.pair_excess_mv"
min = 0
unit = "mV"

[[spec]]
name = "comparator_decision_time_031"
figure = "comparator_gain.decision_time_031_ns"
unit = "ns"
stretch = true

[[spec]]
name = "comparator_decision_time_045"
figure = "comparator_gain.decision_time_045_ns"
unit = "ns"
stretch = true

[[spec]]
name = "comparator_energy_031"
figure = "comparator_gain.energy_031_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "comparator_energy_045"
figure = "comparator_gain.energy_045_fj"
unit = "fJ"
stretch = true

[[spec]]
name = "comparator_bias_current"
figure = "comparator_op.bias_na"
unit = "nA"
stretch = true

[[spec]]
name = "comparator_tail_current"
figure = "comparator_op.tail_na"
unit = "nA"
stretch = true

[[spec]]
name = "comparator_area"
figure = "comparator.area_um2"
unit = "um2"
stretch = true

[[spec]]
name = "comparator_offset_sigma_corners"
figure = "comparator_offset.offset_mv"
max = 5
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "comparator_offset_bound_corners"
figure = "comparator_offset.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold", "ff_hot"]
