include = "signoff/bosc.limits.toml"

[[cell]]
name = "bosc_core"
layout = "build/gds/{cell}.gds"

[[spec]]
name = "trim_step"
figure = "model.trim_step_mv"
min = 2.0
max = 3.0
unit = "mV"
samples = 2
stretch = true
about = "Trim step"

[[spec]]
name = "gain"
figure = "offset.gain_mismatch_pct"
max = 0.95
unit = "%"
samples = 2
statistic = "sigma"
corners = ["tt", "slow_cold"]
about = "Gain mismatch"
