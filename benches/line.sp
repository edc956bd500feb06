BUNTING-VREF line regulation
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 {vdd}
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
* check it runs at the corner supply, then sweep the whole range
op
dc vsup 1.95 1.7 -0.05
setplot op1
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
setplot dc1
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
let mv = v(vref)
let ms = v(vdd)
set figure = reg_mv_per_v
source benches/measure/line.ctl
.endc
.end
