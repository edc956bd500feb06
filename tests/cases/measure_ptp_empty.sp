peak-to-peak with a window outside the record
* expect error
v1 a 0 sin(0.8 10m 1meg)
r1 a 0 1k
.control
tran 1n 5u 0 1n
let mv = v(a)
let ptp_from = 6u
let ptp_to = 8u
set figure = vpp_mv
source benches/measure/ptp.ctl
.endc
.end
