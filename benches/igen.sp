vref_igen block: unit current I0, its temperature law and the self-bias loop's return ratio
.include benches/bias.inc

* draw a small current out of the mirror's diode node for the return ratio; 0 for I0 itself
idraw vbp 0 dc 0
.save i(vi0) v(tsense) v(xsu.kick) v(xsu.sense)

.control
* take I0 at the corner's temperature, then sweep temperature
op
set p_op = $curplot
dc temp -40 125 5
set p_dc = $curplot

* draw 10 nA out of VBP, then push 10 nA in
alter idraw dc = 10n
op
set p_draw = $curplot
alter idraw dc = -10n
op
set p_push = $curplot

* check the generator runs at the corner's temperature, at every point of the sweep and with the draws
setplot $p_op
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl
let i0_ua = i(vi0)*1e6
if i0_ua <= 0
  echo "Error: no unit current: I0 = $&i0_ua uA"
end
echo "i0_ua = $&i0_ua"
setplot $p_dc
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl
setplot $p_draw
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl
setplot $p_push
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl

* return ratio: the unit copy carries the diode's current, which moves by the draw / (1 - L)
let rr_draw = 20n
let rr_copy = {$p_draw}.i(vi0) - {$p_push}.i(vi0)
set figure = return_ratio
source benches/measure/returnratio.ctl

* fit I0 = c T^x by least squares on the logs
setplot $p_dc
let mt = v(tsense)
let mv = i(vi0)
set figure = law_exp
source benches/measure/powerlaw.ctl
* flatten by T^(2+ute), ute = -1.81 of the kit's nfet: worst gap from the mean
let flat_exp = 0.19
set figure = flat_pct
source benches/measure/flatness.ctl
.endc
.end
