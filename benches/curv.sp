vref_curv block on the real generator, loaded by the real CTAT and PTAT stages: breakpoints, ratio slopes, CCEN off
.include benches/bias.inc
xdut vdd 0 vbp vbpc vbn vbnc ccen vrefc pac vref_curv

* load the outputs with the stages they feed, through 0 V ammeters:
* I_cold is sunk from VREF, I_hot sourced into PA
xctat vdd 0 vbp vbpc vg vref_ctat
xptat vdd 0 vbp vbpc vbn vbnc vg vref pa vref_ptat
vvref vrefc vref 0
vpa pac pa 0

* load VREF as in the top: C_F 10.2 pF in six 29 um squares and a 1 pF gate
xcf1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf5 vref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf6 vref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.5 as=3.5 pd=25 ps=25

* tie CCEN to the supply through a driver's resistance
.param ccen_on=1
ecc ccen_drive 0 vdd 0 {ccen_on}
rcc ccen_drive ccen 1k

.save i(vvref) i(vpa) i(vi0) v(tsense) v(vref) v(pa) v(xsu.kick) v(xsu.sense)

.control
* sweep with the correction on, then off
dc temp -40 125 5
set p_on = $curplot
alterparam ccen_on=0
reset
dc temp -40 125 5
set p_off = $curplot

* check the generator and the loaded reference run at every point of both sweeps
foreach pl $p_on $p_off
  setplot $pl
  let alive_vref = v(vref)
  let alive_kick = v(xsu.kick)
  let alive_sense = v(xsu.sense) - 0.9
  source benches/measure/alive.ctl
end

* read the leakage with the correction off first, apart from the breakpoints:
* largest of either current
setplot $p_off
let peak_a = i(vvref)*1e9
let peak_b = i(vpa)*1e9
set figure = off_max_na
source benches/measure/peak.ctl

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
* cold: node nc takes 5/3 J less 1 unit = 5/3 (I_C - 2/5 I0) into the 3-unit diode,
*   xoc1 mirrors it at g_c = 13/36, so I_cold = g_c k_c (I_C - a I0)
* hot: node nh takes 3.625/3 J less 1 unit = 3.625/3 (b I0 - I_C) from the
*   1-unit pfet diode, xoh1 mirrors it at g_h = 36/24, so I_hot = g_h k_h (b I0 - I_C)
let a = 1 - 3/5
let k_c = 5/3
let g_c = 13/36
let b = 1 - 3/3.625
let k_h = 3.625/3
let g_h = 36/24

* find the cold break where I_cold/I0 falls through 2 %, and the ratio slope over
* the 5 K beyond it, where I_cold is linear in I_C, read out as I_C/I0 = a + r/(g_c k_c);
* a missing break prints both figures as failed (the bench's may_fail)
setplot $p_on
let mt = v(tsense)
let mv = -i(vvref)/i(vi0)
let bp_at = 0.02
let bp_dir = -1
let bp_span = 5
let bp_base = a
let bp_gain = g_c*k_c
set figure = t_cold_c
set bp_figure = slope_cold_pct_k
source benches/measure/breakpoint.ctl

* find the hot break where I_hot/I0 rises through 2 %, and the slope over the
* 5 K beyond it, read out as I_C/I0 = b - r/(g_h k_h)
setplot $p_on
let mt = v(tsense)
let mv = i(vpa)/i(vi0)
let bp_at = 0.02
let bp_dir = 1
let bp_span = 5
let bp_base = b
let bp_gain = -g_h*k_h
set figure = t_hot_c
set bp_figure = slope_hot_pct_k
source benches/measure/breakpoint.ctl
.endc
.end
