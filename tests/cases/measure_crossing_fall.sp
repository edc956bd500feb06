falling crossing of 0.032 on a V of 1 m/K with its tip at 40 C
* expect t_cross_c 8 0.001
* the V falls through 0.032 at 40 - 32 = 8 C and rises through it at 40 + 32 = 72 C, both off the 5 K grid
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 1e-3*abs(mt - 40)
let cross_at = 0.032
let cross_dir = -1
set figure = t_cross_c
source benches/measure/crossing.ctl
.endc
.end
