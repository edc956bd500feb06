steady-state check on a record shorter than twice its stretch
* expect error
v1 a 0 1
r1 a b 1k
c1 b 0 1n
.control
tran 5n 15u 0 5n
let mv = v(b)
let steady_span = 10u
let steady_tol = 0.05m
set figure = move_mv
source benches/measure/steady.ctl
.endc
.end
