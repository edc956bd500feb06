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
* take I0 at the corner's temperature
op
let i0_ua = i(vi0)*1e6
let kick_op = abs(v(xsu.kick))
let sense_op = v(xsu.sense)
if kick_op > 0.05
  echo "Error: generator not running: kick gate at $&kick_op V"
end
if sense_op < 0.25
  echo "Error: generator not running: sense node at $&sense_op V"
end
if i0_ua <= 0
  echo "Error: no unit current: I0 = $&i0_ua uA"
end
echo "i0_ua = $&i0_ua"

* sweep temperature and check the generator runs at every point
dc temp -40 125 5
let kick_max = vecmax(abs(v(xsu.kick)))
let sense_min = vecmin(v(xsu.sense))
let i0_min = vecmin(i(vi0))
if kick_max > 0.05
  echo "Error: generator not running over the sweep: kick gate up to $&kick_max V"
end
if sense_min < 0.25
  echo "Error: generator not running over the sweep: sense node down to $&sense_min V"
end
if i0_min <= 0
  echo "Error: no unit current over the sweep"
else
  * fit I0 = c T^x by least squares on the logs
  let tk = v(tsense) + 273.15
  let lnt = ln(tk)
  let lni = ln(i(vi0))
  let mx = mean(lnt)
  let my = mean(lni)
  let law_exp = (mean(lnt*lni) - mx*my)/(mean(lnt*lnt) - mx*mx)
  echo "law_exp = $&law_exp"
  * flatten by T^(2+ute), ute = -1.81 of the kit's nfet: worst gap from the mean
  let nrm = i(vi0)/exp(0.19*lnt)
  let flat_pct = 100*vecmax(abs(nrm/mean(nrm) - 1))
  echo "flat_pct = $&flat_pct"
end
.endc
.end
