# Six rows for the datasheet table tests
[[spec]]
name = "ripple_5ma"
about = "Ripple at 5 mA"
figure = "regulate.ripple_pp_v"
max = 0.025
unit = "V"

[[spec]]
name = "kvco"
about = "OUT path gain"
figure = "ccorange.kvco_mhz_per_v"
min = 250.0
unit = "MHz/V"

[[spec]]
name = "efficiency_8ma"
about = "Current efficiency at 8 mA, from the model"
figure = "model.efficiency_pct"
min = 95.0
unit = "%"
stretch = true

[[spec]]
name = "vco_offset_untrimmed"
about = "VCO pair offset before trim, one sigma over the mismatch samples, reported"
figure = "vcopair.offset_untrimmed_mv"
unit = "mV"
samples = 20
statistic = "sigma"
stretch = true

[[spec]]
name = "flow_setup_slack"
about = "Worst setup slack, slow and fast corners"
figure = "flow.setup_slack_ns"
min = 0.0
unit = "ns"

[[spec]]
name = "flow_setup_slack_fast"
about = "Setup slack at the fast corner alone"
figure = "flow.setup_slack_fast_ns"
min = 0.0
unit = "ns"
