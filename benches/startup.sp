BUNTING-VREF start-up from a supply ramp and a supply dip
.include design/bunting_vref.spice
.include benches/dut.inc
.param tdip=100u
vsup vsup 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+100n} {vdd-0.2} {tdip+2.1u} {vdd-0.2} {tdip+2.2u} {vdd})
.save v(vref) v(vdd) v(xdut.xstart.kick)

.control
* ramp only, then ramp and dip
tran 20n 80u 0 50n
tran 20n 160u 0 50n

* settle after the ramp; a final VREF outside 0.7 to 0.95 V counts as never settled
setplot tran1
let kick_mv = 1e3 * abs(v(xdut.xstart.kick)[length(time) - 1])
echo "kick_mv = $&kick_mv"
let mv = v(vref)
let settle_from = 0
let settle_lo = 0.7
let settle_hi = 0.95
set figure = t_settle_us
source benches/measure/settle.ctl

* settle after the dip
setplot tran2
let mv = v(vref)
let settle_from = 100u
let settle_lo = 0.7
let settle_hi = 0.95
set figure = dip_settle_us
source benches/measure/settle.ctl
.endc
.end
