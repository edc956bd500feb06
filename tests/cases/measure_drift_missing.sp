drift measure with no output vector
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
set figure = tc_ppm
source benches/measure/drift.ctl
.endc
.end
