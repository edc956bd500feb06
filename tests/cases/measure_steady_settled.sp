an RC of 1 us stepping 1 V at 0 has moved exp(-10) of a volt (45.4 uV) over the last 10 us of 20 us
* expect move_mv 0.0454 0.001
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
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
