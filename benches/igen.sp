vref_igen block: unit current I0 and its temperature law
.include benches/bias.inc
.save i(vi0) v(tsense) v(xsu.kick) v(xsu.sense)

.control
* take I0 at the corner's temperature, then sweep temperature
op
set p_op = $curplot
dc temp -40 125 5
set p_dc = $curplot

* check the generator runs at the corner's temperature and at every point of the sweep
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

* fit I0 = c T^x by least squares on the logs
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
