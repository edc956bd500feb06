line regulation of 1 mV over 1.7 to 1.95 V
* expect reg_mv_per_v 4.0 0.01
r1 a 0 1
v1 a 0 0
.control
op
compose ms start=1.7 stop=1.95 step=0.05
let mv = 0.8 + (ms - 1.7) * 4e-3
set figure = reg_mv_per_v
source benches/measure/line.ctl
.endc
.end
