BUNTING-VREF start-up held for 400 us
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 pwl(0 0 10u {vdd})
.save v(vref) v(vdd) v(xdut.xstart.kick)

.control
tran 20n 400u 0 10n

* kick drive and output peak after the start-up row's 40 us
let late = time ge 40u
let late_kick_v = vecmax(v(xdut.xstart.kick) * late)
echo "late_kick_v = $&late_kick_v"
let late_vref_max_mv = 1e3 * vecmax(v(vref) * late)
echo "late_vref_max_mv = $&late_vref_max_mv"

* settle into 1% of the final value
let mv = v(vref)
let settle_from = 0
let settle_lo = 0.7
let settle_hi = 0.95
set figure = t_settle_us
source benches/measure/settle.ctl
.endc
.end
