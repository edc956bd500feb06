line regulation of a falling output swept from the high supply down
* expect reg_mv_per_v 8.0 0.01
r1 a 0 1
v1 a 0 0
.control
op
compose ms start=1.95 stop=1.7 step=-0.05
let mv = 0.8 + (ms - 1.7) * 8e-3
set figure = reg_mv_per_v
source benches/measure/line.ctl
.endc
.end
