# locked part of the datasheet tests' configuration: specification rows
kind = "models"
kit = "sky130"

[[spec]]
name = "vref_corners"
figure = "vref.vref_mv"
min = 700
max = 950
unit = "mV"
about = "VREF at each corner: the output window"

[[spec]]
name = "drift_typ"
figure = "drift.tc_ppm"
max = 60
unit = "ppm/C"
about = "drift, typical"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model_agreement"
figure = "model.err_max_mv"
max = 3
unit = "mV"
about = "model against transistors"

[[spec]]
name = "model_bench"
figure = "model_tb.failures"
max = 0
unit = "count"
about = "model bench failures"

[[spec]]
name = "line_regulation"
figure = "line.reg_mv_per_v"
max = 5
unit = "mV/V"
about = "line regulation"
stretch = true
