drift measure on a falling line
* expect tc_ppm 62.18 0.5
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.80825 - 8.25e-3 * (mt + 40) / 165
set figure = tc_ppm
source benches/measure/drift.ctl
.endc
.end
