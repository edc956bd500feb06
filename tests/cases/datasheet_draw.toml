# the datasheet tests' layout configuration, with no layout key (so its rows are schematic)
[library]
cells = ["bunting_vref"]
schematic = "design/{cell}.spice"

[[spec]]
name = "drawn_vref"
figure = "vref.vref_mv"
min = 700
max = 950
unit = "mV"
about = "VREF of the drawn reference"
