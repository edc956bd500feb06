vref_curv block on the real generator: breakpoints, ratio slopes, CCEN off
.include benches/bias.inc
xdut vdd 0 vbp vbpc vbn vbnc ccen vrefn pan vref_curv

* hold VREF and PA with ammeters: I_cold is sunk from VREF, I_hot sourced into PA
vvref vrefn 0 0.82
vpa pan 0 0.55
xload 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.5 as=3.5 pd=25 ps=25

* tie CCEN to the supply through a driver's resistance
.param ccen_on=1
ecc ccen_drive 0 vdd 0 {ccen_on}
rcc ccen_drive ccen 1k

.save i(vvref) i(vpa) i(vi0) v(tsense) v(xsu.kick) v(xsu.sense)

.control
* sweep with the correction on, then off
dc temp -40 125 5
set p_on = $curplot
alterparam ccen_on=0
reset
dc temp -40 125 5
set p_off = $curplot

* check the generator runs at every point of both sweeps
foreach pl $p_on $p_off
  setplot $pl
  let run_kick = v(xsu.kick)
  let run_sense = v(xsu.sense) - 0.25
  source benches/measure/running.ctl
end

* read both correction currents at the ends of the range, correction on
setplot $p_on
let mt = v(tsense)
let mv = -i(vvref)*1e9
let at_x = -40
set figure = icold_40_na
source benches/measure/valueat.ctl
let mv = i(vpa)*1e9
let at_x = 125
set figure = ihot_125_na
source benches/measure/valueat.ctl

* set the gains and breaks from design/vref_curv.spice (its device comments):
* cold: node nc takes 5.5/3 J less 1 unit = 5.5/3 (I_C - 5/11 I0) into the 3-unit diode,
*   xoc1 mirrors it at g_c = 12/36, so I_cold = g_ce (I_C - a I0)
* hot: node nh takes 3.775/3 J less 1 unit = 3.775/3 (b I0 - I_C) from the
*   1-unit pfet diode, xoh1 mirrors it at g_h = 1.5, so I_hot = g_he (b I0 - I_C)
let a = 1 - 3/5.5
let g_ce = (12/36)*(5.5/3)
let b = 1 - 3/3.775
let g_he = 1.5*(3.775/3)

* find the cold break: I_cold/I0 falls through 2 %
let mv = -i(vvref)/i(vi0)
let cross_at = 0.02
let cross_dir = -1
set figure = t_cold_c
source benches/measure/crossing.ctl
* take the chord over the 5 K beyond the break, where I_cold is linear in I_C,
* and read it out as I_C/I0 = a + r/g_ce
let chord_from = cross_t
let chord_to = cross_t - 5
let chord_base = a
let chord_gain = g_ce
set figure = slope_cold_pct_k
source benches/measure/chordslope.ctl

* find the hot break: I_hot/I0 rises through 2 %
let mv = i(vpa)/i(vi0)
let cross_dir = 1
set figure = t_hot_c
source benches/measure/crossing.ctl
* take the chord over the 5 K beyond it, read out as I_C/I0 = b - r/g_he
let chord_from = cross_t
let chord_to = cross_t + 5
let chord_base = b
let chord_gain = -g_he
set figure = slope_hot_pct_k
source benches/measure/chordslope.ctl

* read the leakage with the correction off: largest of either current
setplot $p_off
let peak_a = i(vvref)*1e9
let peak_b = i(vpa)*1e9
set figure = off_max_na
source benches/measure/peak.ctl
.endc
.end
