kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 5
unit = "mV"
samples = 2
about = "Offset after trim"

[[spec]]
name = "step"
figure = "system.step_counts"
min = 20
unit = "counts"
samples = 2
about = "Counts for a rail step"

[[spec]]
name = "step_tt"
figure = "system.step_counts"
min = 20
unit = "counts"
corners = ["tt"]
about = "Counts for a rail step"

[[spec]]
name = "model_agreement"
figure = "model.error_counts"
max = 1
unit = "counts"
about = "Model against the extracted core"
