crossing with a direction that is neither rising nor falling
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 1e-3*abs(mt - 40)
let cross_at = 0.032
let cross_dir = 0
set figure = t_cross_c
source benches/measure/crossing.ctl
.endc
.end
