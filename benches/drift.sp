BUNTING-VREF drift over temperature
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 {vdd}
.save v(vref) v(tsense) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
* sweep with the correction on, then off
dc temp -40 125 5
alterparam ccen_on=0
reset
dc temp -40 125 5

* check the reference ran at every point of both sweeps
setplot dc1
wrdata drift_on.dat v(tsense) v(vref)
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl

* measure both curves
let mt = v(tsense)
let mv = v(vref)
set figure = tc_ppm
source benches/measure/drift.ctl
setplot dc2
wrdata drift_off.dat v(tsense) v(vref)
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
let mt = v(tsense)
let mv = v(vref)
set figure = tc_ppm_off
source benches/measure/drift.ctl

* compare the corrected drift with the first-order one: the correction must not add drift
let ratio_num = dc1.drift_tc
let ratio_den = dc2.drift_tc
set figure = tc_ratio
source benches/measure/ratio.ctl
.endc
.end
