BUNTING-VREF output step response
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 {vdd}

* inject a 20 nA step through 10 Mohm with a 10 ns edge
vstep kick_src 0 pwl(0 0 2u 0 2.01u 0.2)
rstep kick_src vref 10meg
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.25
tran 5n 14u 0 5n

setplot op1
source benches/measure/alive.ctl
setplot tran1
let mv = v(vref)
let step_at = 2u
set figure = overshoot_pct
source benches/measure/overshoot.ctl
.endc
.end
