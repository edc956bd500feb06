BUNTING-VREF supply current
.include design/bunting_vref.spice
.include benches/dut.inc
vsup vsup 0 pwl(0 0 10u {vdd})
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense) i(vsup)

.control
tran 20n 150u 0 50n

* check the last 5 us ran
let last = time ge 145u
let alive_vref = v(vref) * last + 0.8 * (1 - last)
let alive_kick = v(xdut.xstart.kick) * last
let alive_sense = (v(xdut.xstart.sense) - 0.9) * last + 0.1 * (1 - last)
source benches/measure/alive.ctl

* take the current from the settled state: VREF under 0.05 mV of movement over the last 20 us
let mv = v(vref)
let steady_span = 20u
let steady_tol = 0.05m
set figure = vref_move_mv
source benches/measure/steady.ctl

* average supply current over the last 5 us, the gate load's leakage included
let idd_ua = -1e6 * mean(i(vsup) * last) / mean(last)
echo "idd_ua = $&idd_ua"
.endc
.end
