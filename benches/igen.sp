vref_igen block: unit current I0 and its temperature law
* feed the generator and its start-up through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1
xsu vdd 0 vbp vbpc vbn vbnc vref_startup
xig vdd 0 vbp vbpc vbn vbnc vref_igen

* load the bias lines as in the top: 1 pF MIM to each line's own rail
xdbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* copy I0 out through one PU + PC unit into a 0.8 V ammeter
xcu c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc c2 vbpc c1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vi0 c2 0 0.8

* sense die temperature
btemp tsense 0 v=temper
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
let run_sense = v(xsu.sense) - 0.25
source benches/measure/running.ctl
let i0_ua = i(vi0)*1e6
if i0_ua <= 0
  echo "Error: no unit current: I0 = $&i0_ua uA"
end
echo "i0_ua = $&i0_ua"
setplot $p_dc
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.25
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
