value of the line 2 + 0.5 mt at both ends of -40..125 and at 12, off the 5 K grid
* expect v_lo -18 1e-9
* expect v_hi 64.5 1e-9
* expect v_mid 8 1e-9
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 2 + 0.5*mt
let at_x = -40
set figure = v_lo
source benches/measure/valueat.ctl
let at_x = 125
set figure = v_hi
source benches/measure/valueat.ctl
let at_x = 12
set figure = v_mid
source benches/measure/valueat.ctl
.endc
.end
