flatness of a quantity that turns negative
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 1e-6*(mt - 20)
let flat_exp = 0.19
set figure = flat_pct
source benches/measure/flatness.ctl
.endc
.end
