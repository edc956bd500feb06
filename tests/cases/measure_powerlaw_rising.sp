power-law exponent of a pure law 3 uA * T^0.15 over -40..125 C
* expect law_exp 0.15 1e-5
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 3e-6*exp(0.15*ln(mt + 273.15))
set figure = law_exp
source benches/measure/powerlaw.ctl
.endc
.end
