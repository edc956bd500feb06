ratio given a vector where one value is due
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose ratio_num values 30 40
let ratio_den = 60
set figure = q
source benches/measure/ratio.ctl
.endc
.end
