flatness of 3 uA * T^0.15 against T^0.19
* expect flat_pct 1.1672 0.001
* T^-0.04 on the 34 points 233.15..398.15 K: its largest gap from its mean is 1.1672 %, at 233.15 K
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 3e-6*exp(0.15*ln(mt + 273.15))
let flat_exp = 0.19
set figure = flat_pct
source benches/measure/flatness.ctl
.endc
.end
