ratio with a zero denominator, as from a missing figure
* expect error
r1 a 0 1
v1 a 0 0
.control
op
let ratio_num = 30
let ratio_den = 0
set figure = q
source benches/measure/ratio.ctl
.endc
.end
