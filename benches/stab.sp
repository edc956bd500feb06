BUNTING-VREF output step response
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 {vdd}

* inject a 20 nA current step with a 10 ns edge: no DC current before it, so the op is the unloaded reference
istep 0 vref pwl(0 0 2u 0 2.01u 20n)
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
tran 5n 14u 0 5n

setplot op1
source benches/measure/alive.ctl
setplot tran1
let mv = v(vref)
let step_at = 2u
set figure = overshoot_pct
source benches/measure/overshoot.ctl
let step_mv = over_step * 1e3
echo "step_mv = $&step_mv"
.endc
.end
