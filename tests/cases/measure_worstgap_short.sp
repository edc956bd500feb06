worst gap between readings of different lengths
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose gap_a values 1.0 2.0 3.9
compose gap_b values 0.9 2.3
set figure = gap
source benches/measure/worstgap.ctl
.endc
.end
