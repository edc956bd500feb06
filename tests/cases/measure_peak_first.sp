peak magnitude held by the first signal, positive
* expect peak 0.8 1e-9
r1 a 0 1
v1 a 0 0
.control
op
compose peak_a values 0.8 0.1
compose peak_b values -0.5 0.2
set figure = peak
source benches/measure/peak.ctl
.endc
.end
