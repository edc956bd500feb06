peak magnitude held by the second signal, negative
* expect peak 0.9 1e-9
r1 a 0 1
v1 a 0 0
.control
op
compose peak_a values 0.1 (-0.2)
compose peak_b values 0.3 (-0.9)
set figure = peak
source benches/measure/peak.ctl
.endc
.end
