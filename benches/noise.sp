BUNTING-VREF output noise
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 dc {vdd} ac 1
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.25
noise v(vref) vsup dec 10 10 1meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
let vn = onoise_spectrum
setplot op1
source benches/measure/alive.ctl
.endc
.end
