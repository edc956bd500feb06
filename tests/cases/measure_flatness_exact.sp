flatness of 3 uA * T^0.15 against its own law
* expect flat_pct 0 1e-6
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 3e-6*exp(0.15*ln(mt + 273.15))
let flat_exp = 0.15
set figure = flat_pct
source benches/measure/flatness.ctl
.endc
.end
