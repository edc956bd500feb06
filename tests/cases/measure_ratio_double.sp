ratio of a larger numerator to a smaller denominator
* expect q 2 1e-9
r1 a 0 1
v1 a 0 0
.control
op
let ratio_num = 90
let ratio_den = 45
set figure = q
source benches/measure/ratio.ctl
.endc
.end
