BUNTING-VREF line regulation
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 1.95
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
dc vsup 1.95 1.7 -0.05
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.25
source benches/measure/alive.ctl
let mv = v(vref)
let ms = v(vdd)
set figure = reg_mv_per_v
source benches/measure/line.ctl
.endc
.end
