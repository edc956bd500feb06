cold break: a current that falls through 0.02 at 8 C, shunt ratio read out as q = 0.4 + mv/0.5
* expect t_bp_c 8 1e-6
* expect slope_pct_k -4.0816 0.002
* mv = 0.01 (10 - mt) below 10 C; q is 0.44 at 8 C and 0.54 at 3 C, middle 0.49
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.01*((10 - mt) + abs(10 - mt))/2
let bp_at = 0.02
let bp_dir = -1
let bp_span = 5
let bp_base = 0.4
let bp_gain = 0.5
set figure = t_bp_c
set bp_figure = slope_pct_k
source benches/measure/breakpoint.ctl
.endc
.end
