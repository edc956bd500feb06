BUNTING-VREF output under a 10 MHz supply square wave
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 pulse({vdd-0.05} {vdd+0.05} 1u 1n 1n 49n 100n)
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
tran 1n 40u 0 1n

* peak-to-peak once the generator's slow mode has settled on the wave's mean
setplot op1
source benches/measure/alive.ctl
setplot tran1
let mv = v(vref)
let ptp_from = 38u
let ptp_to = 40u
set figure = vpp_mv
source benches/measure/ptp.ctl
.endc
.end
