BUNTING-VREF wake after a 1 ms supply ramp and a slow sag
.include design/bunting_vref.spice
.include benches/dut.inc
.include benches/wake_supply.inc
.save v(vref) v(vsup) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
* settled value: the operating point at the corner's supply
op
set p_op = $curplot

* ramp from 0 in 1 ms
alterparam ramp = 1
alterparam tr = 1m
reset
tran 10n 1045u 0 100n
set p_ramp1m = $curplot

* sag from the corner's supply to 1.2 V over 50 us and back over 50 us
alterparam ramp = 0
alterparam vlow = 1.2
alterparam tedge = 50u
alterparam tlow = 10n
reset
tran 10n 150u 0 50n
set p_sag = $curplot

* check the settled value runs
setplot $p_op
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
let ref_vref = v(vref)
echo "settled VREF $&ref_vref V"

* settle and peak of each case against the settled value
setplot $p_ramp1m
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_ramp1m_us
set fig_peak = peak_ramp1m_pct
source benches/measure/wake.ctl

setplot $p_sag
let mv = v(vref)
let ms = v(vsup)
let wake_ref = {$p_op}.ref_vref
set fig_settle = settle_sag_us
set fig_peak = peak_sag_pct
source benches/measure/wake.ctl

* worst case of the two
setplot $p_op
let s1 = {$p_ramp1m}.wake_settle
let s2 = {$p_sag}.wake_settle
let k1 = {$p_ramp1m}.wake_peak
let k2 = {$p_sag}.wake_peak
compose worst_of values $&s1 $&s2
set figure = settle_us
source benches/measure/worst.ctl
compose worst_of values $&k1 $&k2
set figure = peak_pct
source benches/measure/worst.ctl
.endc
.end
