power-law exponent with no quantity vector
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
set figure = law_exp
source benches/measure/powerlaw.ctl
.endc
.end
