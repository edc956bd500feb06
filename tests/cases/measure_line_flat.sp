line regulation with no supply step
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose ms start=1.8 stop=1.8005 step=0.0001
let mv = ms * 0 + 0.8
set figure = reg_mv_per_v
source benches/measure/line.ctl
.endc
.end
