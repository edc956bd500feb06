power-law exponent of a quantity that reaches zero
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 1e-6*(mt + 40)/165
set figure = law_exp
source benches/measure/powerlaw.ctl
.endc
.end
