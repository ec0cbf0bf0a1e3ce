# Specification rows for the README table tests
[[spec]]
name = "ripple_5ma"
about = "Ripple at 5 mA"
figure = "regulate.ripple_pp_v"
max = 0.025
unit = "V"

[[spec]]
name = "droop"
about = "Droop, 1 to 8 mA step"
figure = "loadstep.droop_v"
max = 0.200
unit = "V"

[[spec]]
name = "efficiency_8ma"
about = "Current efficiency at 8 mA, from the model"
figure = "model.efficiency_pct"
min = 95.0
unit = "%"
stretch = true
