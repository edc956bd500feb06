peak-to-peak of a 10 mV sine on 0.8 V, with a larger spike outside the window
* expect vpp_mv 20.0 0.1
v1 a 0 sin(0.8 10m 1meg) 
v2 s 0 pwl(0 0 0.1u 0.5 0.2u 0)
b1 b 0 v = v(a) + v(s)
r1 b 0 1k
.control
tran 1n 5u 0 1n
let mv = v(b)
let ptp_from = 1u
let ptp_to = 5u
set figure = vpp_mv
source benches/measure/ptp.ctl
.endc
.end
