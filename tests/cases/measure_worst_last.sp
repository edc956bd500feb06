largest figure held by the last case
* expect worst 7.5 1e-9
r1 a 0 1
v1 a 0 0
.control
op
compose worst_of values 3 (-9) 2 7.5
set figure = worst
source benches/measure/worst.ctl
.endc
.end
