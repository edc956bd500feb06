an RC of 2 us still moves 6.7 mV over the last 10 us of 20 us, above 0.05 mV
* expect error
v1 a 0 pwl(0 0 1n 1)
r1 a b 2k
c1 b 0 1n
.control
tran 5n 20u 0 5n
let mv = v(b)
let steady_span = 10u
let steady_tol = 0.05m
set figure = move_mv
source benches/measure/steady.ctl
.endc
.end
