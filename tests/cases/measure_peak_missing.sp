peak magnitude with the second signal missing
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose peak_a values 0.8 0.1
set figure = peak
source benches/measure/peak.ctl
.endc
.end
