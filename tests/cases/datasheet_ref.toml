# the datasheet tests' reference configuration: every cell drawn
include = "tests/cases/datasheet_ref.limits.toml"

[library]
cells = ["bunting_vref"]
schematic = "design/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "vref"
deck = "benches/vref.sp"

[[spec]]
name = "restart"
figure = "restart.t_us"
max = 40
unit = "us"
about = "restart time; the project's own row"

[[spec]]
name = "unit_current"
figure = "igen.i0_ua"
min = 0.7
max = 1.3
unit = "uA"
about = "unit current"

[[spec]]
name = "noise_10k"
figure = "noise.vn_10k_nv"
max = 300
unit = "nV/rtHz"
about = "noise at 10 kHz"
stretch = true

[[spec]]
name = "noise_integrated"
figure = "noise.vn_total_uv"
max = 300
unit = "uV"
about = "integrated noise"
stretch = true
