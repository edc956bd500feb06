worst gap last and positive: gaps 0.1, -0.3, 0.9
* expect gap 0.9 1e-9
r1 a 0 1
v1 a 0 0
.control
op
compose gap_a values 1.0 2.0 3.9
compose gap_b values 0.9 2.3 3.0
set figure = gap
source benches/measure/worstgap.ctl
.endc
.end
