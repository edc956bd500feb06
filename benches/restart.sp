BUNTING-VREF restart from forced states: each bias line dead on its own, a pair, and the former latched state
.include design/bunting_vref.spice
.include benches/dut.inc

* the supply ramps from v0: 0 for the reference run, the corner's VDD for the forced states
.param v0=0
vsup vsup 0 pwl(0 {v0} 10u {vdd})

* inner nodes forced at t = 0, without uic: every other node starts from the operating
* point that these values leave; all zero for the reference ramp, where VDD starts at 0 too
.param ic_vbp=0 ic_vbpc=0 ic_vbn=0 ic_vbnc=0 ic_kick=0 ic_sense=0 ic_cmp=0
.ic v(xdut.vbp)={ic_vbp} v(xdut.vbpc)={ic_vbpc} v(xdut.vbn)={ic_vbn} v(xdut.vbnc)={ic_vbnc}
.ic v(xdut.xstart.kick)={ic_kick} v(xdut.xstart.sense)={ic_sense} v(xdut.xstart.cmp)={ic_cmp}
.save v(vref) v(vsup) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.xstart.kick)

.control
* reference: a 10 us ramp from zero; its last values are the running state
tran 20n 80u 0 50n
set p_ramp = $curplot
let n = length(time) - 1
let run_vref = v(vref)[n]
let run_vdd = v(vsup)[n]
let run_vbp = v(xdut.vbp)[n]
let run_vbpc = v(xdut.vbpc)[n]
let run_vbn = v(xdut.vbn)[n]
let run_vbnc = v(xdut.vbnc)[n]
echo "running state: VREF $&run_vref VBP $&run_vbp VBPC $&run_vbpc VBN $&run_vbn VBNC $&run_vbnc"
set r_vdd = $&run_vdd
set r_vbp = $&run_vbp
set r_vbpc = $&run_vbpc
set r_vbn = $&run_vbn
set r_vbnc = $&run_vbnc

* forced states at constant supply, the other lines at their running values; the
* start-up is left as it runs (kick at VSS, sense high, comparator low), so it must
* find the dead line by itself
alterparam v0 = $r_vdd
alterparam ic_kick = 0
alterparam ic_cmp = 0
alterparam ic_sense = $r_vdd

* vbp_dead: VBP at VDD
alterparam ic_vbp = $r_vdd
alterparam ic_vbpc = $r_vbpc
alterparam ic_vbn = $r_vbn
alterparam ic_vbnc = $r_vbnc
reset
tran 20n 100u 0 50n
set p_vbp_dead = $curplot

* vbpc_dead: VBPC at VDD
alterparam ic_vbp = $r_vbp
alterparam ic_vbpc = $r_vdd
alterparam ic_vbn = $r_vbn
alterparam ic_vbnc = $r_vbnc
reset
tran 20n 100u 0 50n
set p_vbpc_dead = $curplot

* vbn_dead: VBN at 0
alterparam ic_vbp = $r_vbp
alterparam ic_vbpc = $r_vbpc
alterparam ic_vbn = 0
alterparam ic_vbnc = $r_vbnc
reset
tran 20n 100u 0 50n
set p_vbn_dead = $curplot

* vbnc_dead: VBNC at 0
alterparam ic_vbp = $r_vbp
alterparam ic_vbpc = $r_vbpc
alterparam ic_vbn = $r_vbn
alterparam ic_vbnc = 0
reset
tran 20n 100u 0 50n
set p_vbnc_dead = $curplot

* vbpc_vbn_dead: VBPC at VDD and VBN at 0
alterparam ic_vbp = $r_vbp
alterparam ic_vbpc = $r_vdd
alterparam ic_vbn = 0
alterparam ic_vbnc = $r_vbnc
reset
tran 20n 100u 0 50n
set p_vbpc_vbn_dead = $curplot

* latched: VBP at 0, VBPC at VDD, VBN at 0: the former second stable state
alterparam ic_vbp = 0
alterparam ic_vbpc = $r_vdd
alterparam ic_vbn = 0
alterparam ic_vbnc = $r_vbnc
reset
tran 20n 100u 0 50n
set p_latched = $curplot

* settle time of each forced state: within 1% of the running VREF, which must itself lie
* inside 0.7 to 0.95 V; a final value outside that window never settled (whole record)
setplot $p_ramp
let win_lo = 0.99 * run_vref
let win_hi = 1.01 * run_vref
if win_lo < 0.7
  let win_lo = 0.7
end
if win_hi > 0.95
  let win_hi = 0.95
end

setplot $p_vbp_dead
let mv = v(vref)
let settle_from = 0
let settle_lo = {$p_ramp}.win_lo
let settle_hi = {$p_ramp}.win_hi
set figure = t_vbp_dead_us
source benches/measure/settle.ctl

setplot $p_vbpc_dead
let mv = v(vref)
let settle_from = 0
let settle_lo = {$p_ramp}.win_lo
let settle_hi = {$p_ramp}.win_hi
set figure = t_vbpc_dead_us
source benches/measure/settle.ctl

setplot $p_vbn_dead
let mv = v(vref)
let settle_from = 0
let settle_lo = {$p_ramp}.win_lo
let settle_hi = {$p_ramp}.win_hi
set figure = t_vbn_dead_us
source benches/measure/settle.ctl

setplot $p_vbnc_dead
let mv = v(vref)
let settle_from = 0
let settle_lo = {$p_ramp}.win_lo
let settle_hi = {$p_ramp}.win_hi
set figure = t_vbnc_dead_us
source benches/measure/settle.ctl

setplot $p_vbpc_vbn_dead
let mv = v(vref)
let settle_from = 0
let settle_lo = {$p_ramp}.win_lo
let settle_hi = {$p_ramp}.win_hi
set figure = t_vbpc_vbn_dead_us
source benches/measure/settle.ctl

setplot $p_latched
let mv = v(vref)
let settle_from = 0
let settle_lo = {$p_ramp}.win_lo
let settle_hi = {$p_ramp}.win_hi
set figure = t_latched_us
source benches/measure/settle.ctl
.endc
.end
