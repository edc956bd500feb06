BUNTING-VREF supply rejection
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 dc {vdd} ac 1
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
ac lin 1 10k 10k
ac dec 10 10 100meg
wrdata psrr.dat vdb(vref)

* reject at 10 kHz
setplot ac1
let mv = v(vref)
set figure = psrr_10k_db
setplot op1
source benches/measure/alive.ctl
setplot ac1
source benches/measure/psrr.ctl
.endc
.end
