ratio of a smaller numerator to a larger denominator
* expect q 0.5 1e-9
r1 a 0 1
v1 a 0 0
.control
op
let ratio_num = 30
let ratio_den = 60
set figure = q
source benches/measure/ratio.ctl
.endc
.end
