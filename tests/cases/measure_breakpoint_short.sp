breakpoint measure given a signal of another length than the sweep
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
compose mv values 0 0.01 0.05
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
