largest figure of a single case is refused
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose worst_of values 4
set figure = worst
source benches/measure/worst.ctl
.endc
.end
