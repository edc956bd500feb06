BUNTING-VREF wake after supply ramps and dips
.include design/bunting_vref.spice
.include benches/dut.inc
.include benches/wake_supply.inc
.save v(vref) v(vsup) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
* settled value: the operating point at the corner's supply
op
set p_op = $curplot

* ramps from 0 in 1, 10 and 100 us
alterparam ramp = 1
alterparam tr = 1u
reset
tran 10n 45u 0 50n
set p_ramp1 = $curplot
alterparam tr = 10u
reset
tran 10n 55u 0 50n
set p_ramp10 = $curplot
alterparam tr = 100u
reset
tran 10n 145u 0 50n
set p_ramp100 = $curplot

* dips from the corner's supply, 100 ns edges: to 1.0 V and 0.6 V for 20 us, to 0 V for 5 us
alterparam ramp = 0
alterparam vlow = 1.0
alterparam tlow = 20u
reset
tran 10n 70u 0 50n
set p_dip10 = $curplot
alterparam vlow = 0.6
reset
tran 10n 70u 0 50n
set p_dip06 = $curplot
alterparam vlow = 0
alterparam tlow = 5u
reset
tran 10n 55u 0 50n
set p_dip0 = $curplot

* check the settled value runs: measures are sourced only once every analysis has run
setplot $p_op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
let ref_vref = v(vref)
let ref_vsup = v(vsup)
echo "settled VREF $&ref_vref V at $&ref_vsup V"

* settle and peak of each case against the settled value
setplot $p_ramp1
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_ramp1_us
set fig_peak = peak_ramp1_pct
source benches/measure/wake.ctl

setplot $p_ramp10
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_ramp10_us
set fig_peak = peak_ramp10_pct
source benches/measure/wake.ctl

setplot $p_ramp100
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_ramp100_us
set fig_peak = peak_ramp100_pct
source benches/measure/wake.ctl

setplot $p_dip10
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_dip10_us
set fig_peak = peak_dip10_pct
source benches/measure/wake.ctl

setplot $p_dip06
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_dip06_us
set fig_peak = peak_dip06_pct
source benches/measure/wake.ctl

setplot $p_dip0
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_dip0_us
set fig_peak = peak_dip0_pct
source benches/measure/wake.ctl

* worst case of the six
setplot $p_op
let s1 = {$p_ramp1}.wake_settle
let s2 = {$p_ramp10}.wake_settle
let s3 = {$p_ramp100}.wake_settle
let s4 = {$p_dip10}.wake_settle
let s5 = {$p_dip06}.wake_settle
let s6 = {$p_dip0}.wake_settle
let k1 = {$p_ramp1}.wake_peak
let k2 = {$p_ramp10}.wake_peak
let k3 = {$p_ramp100}.wake_peak
let k4 = {$p_dip10}.wake_peak
let k5 = {$p_dip06}.wake_peak
let k6 = {$p_dip0}.wake_peak
compose worst_of values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6
set figure = settle_us
source benches/measure/worst.ctl
compose worst_of values $&k1 $&k2 $&k3 $&k4 $&k5 $&k6
set figure = peak_pct
source benches/measure/worst.ctl
.endc
.end
