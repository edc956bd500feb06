drift measure on a bowl with its minimum inside the range
* expect tc_ppm 30.22 0.3
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.8 + 4e-3 * ((mt - 42.5) / 82.5) * ((mt - 42.5) / 82.5)
set figure = tc_ppm
source benches/measure/drift.ctl
.endc
.end
