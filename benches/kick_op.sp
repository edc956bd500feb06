BUNTING-VREF start-up kick at the operating point
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 {vdd}
.save v(vref) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op

* kick gate and output where the operating point landed
let kick_v = v(xdut.xstart.kick)
let kick_vref_mv = 1e3 * v(vref)
echo "kick_v = $&kick_v"
echo "kick_vref_mv = $&kick_vref_mv"
.endc
.end
