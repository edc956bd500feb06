worst gap first and negative: gaps -0.7, 0.2, 0.4
* expect gap 0.7 1e-9
r1 a 0 1
v1 a 0 0
.control
op
compose gap_a values 1.0 2.0 3.0
compose gap_b values 1.7 1.8 2.6
set figure = gap
source benches/measure/worstgap.ctl
.endc
.end
