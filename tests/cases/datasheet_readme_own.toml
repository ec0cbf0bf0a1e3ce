# Own rows for the README table tests
[[spec]]
name = "kvco"
about = "OUT path gain"
figure = "ccorange.kvco_mhz_per_v"
min = 250.0
unit = "MHz/V"

[[spec]]
name = "dff_resolve"
about = "Beat sampler resolve time"
figure = "dff.resolve_ns"
max = 1.0
unit = "ns"

[[spec]]
name = "ring_f0"
about = "REF ring rest frequency"
figure = "ccorange.f0_mhz"
unit = "MHz"
stretch = true
