BUNTING-VREF start-up release margin
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 {vdd}

* hold the comparison node below the first inverter's threshold, kick released
vcmp xdut.xstart.cmp 0 0.3
.save v(vref) i(vcmp) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl

* net pull-down into the held node: the extra current that would arm the kick
let margin_na = -1e9 * i(vcmp)
echo "margin_na = $&margin_na"
.endc
.end
