BUNTING-VREF start-up from a supply ramp and restart after a brown-out
.include design/bunting_vref.spice
.include benches/dut.inc
* the second run adds a brown-out: the supply held at 1.0 V for 20 us, 100 ns edges
.param tdip=100u tlow=20u vlow=1.0 bo=0
vsup vsup 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+100n} {bo*vlow+(1-bo)*vdd} {tdip+100n+tlow} {bo*vlow+(1-bo)*vdd} {tdip+200n+tlow} {vdd})
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
* ramp only, then ramp and brown-out
tran 20n 80u 0 50n
set p_ramp = $curplot
alterparam bo = 1
reset
tran 20n 200u 0 50n
set p_bo = $curplot

* settle after the ramp; a final VREF outside 0.7 to 0.95 V counts as never settled
setplot $p_ramp
wrdata startup_ramp.dat v(vdd) v(vref)
let kick_mv = 1e3 * abs(v(xdut.xstart.kick)[length(time) - 1])
echo "kick_mv = $&kick_mv"
let vref_peak_v = vecmax(v(vref))
echo "vref_peak_v = $&vref_peak_v"
let mv = v(vref)
let settle_from = 0
let settle_lo = 0.7
let settle_hi = 0.95
set figure = t_settle_us
source benches/measure/settle.ctl

* settle after the supply returns from the brown-out
setplot $p_bo
let kick_dip_max_v = vecmax(v(xdut.xstart.kick) * (time ge 100u) * (time le 120.2u))
echo "kick_dip_max_v = $&kick_dip_max_v"
let mv = v(vref)
let settle_from = 120.2u
let settle_lo = 0.7
let settle_hi = 0.95
set figure = brownout_settle_us
source benches/measure/settle.ctl
.endc
.end
