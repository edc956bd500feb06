hot break: a current that rises through 0.02 at 92 C, shunt ratio read out as q = 0.2 - mv/1.2
* expect t_bp_c 92 1e-6
* expect slope_pct_k -5.1282 0.002
* mv = 0.01 (mt - 90) above 90 C; q is 0.18333 at 92 C and 0.14167 at 97 C, middle 0.1625
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.01*((mt - 90) + abs(mt - 90))/2
let bp_at = 0.02
let bp_dir = 1
let bp_span = 5
let bp_base = 0.2
let bp_gain = -1.2
set figure = t_bp_c
set bp_figure = slope_pct_k
source benches/measure/breakpoint.ctl
.endc
.end
