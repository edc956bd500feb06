value at a point past the end of the sweep
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 2 + 0.5*mt
let at_x = 130
set figure = v_out
source benches/measure/valueat.ctl
.endc
.end
