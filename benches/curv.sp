vref_curv block on the real generator: breakpoints, ratio slopes, CCEN off
* feed the three blocks through 1 ohm
.param ccen_on=1
vsup vsup 0 {vdd}
rsup vsup vdd 1
xsu vdd 0 vbp vbpc vbn vbnc vref_startup
xig vdd 0 vbp vbpc vbn vbnc vref_igen
xdut vdd 0 vbp vbpc vbn vbnc ccen vrefn pan vref_curv

* load the bias lines as in the top: 1 pF MIM to each line's own rail
xdbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbpc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold VREF and PA with ammeters: I_cold is sunk from VREF, I_hot sourced into PA
vvref vrefn 0 0.82
vpa pan 0 0.55
xload 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.5 as=3.5 pd=25 ps=25

* copy I0 out through one PU + PC unit into a 0.8 V ammeter
xcu c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc c2 vbpc c1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vi0 c2 0 0.8

* tie CCEN to the supply through a driver's resistance
ecc ccen_drive 0 vdd 0 {ccen_on}
rcc ccen_drive ccen 1k

* sense die temperature
btemp tsense 0 v=temper
.save i(vvref) i(vpa) i(vi0) v(tsense) v(xsu.kick) v(xsu.sense)

.control
* sweep with the correction on, then off
dc temp -40 125 5
alterparam ccen_on=0
reset
dc temp -40 125 5

* check the generator runs at every point of both sweeps
foreach pl dc1 dc2
  setplot $pl
  let kick_max = vecmax(abs(v(xsu.kick)))
  let sense_min = vecmin(v(xsu.sense))
  if kick_max > 0.05
    echo "Error: generator not running in $pl: kick gate up to $&kick_max V"
  end
  if sense_min < 0.25
    echo "Error: generator not running in $pl: sense node down to $&sense_min V"
  end
end

* read both correction currents against the I0 copy, correction on
setplot dc1
let t = v(tsense)
let n = length(t)
let i0 = i(vi0)
let rc = -i(vvref)/i0
let rh = i(vpa)/i0
let icold_40_na = -i(vvref)[0]*1e9
let ihot_125_na = i(vpa)[n-1]*1e9
echo "icold_40_na = $&icold_40_na"
echo "ihot_125_na = $&ihot_125_na"

* set the gains and breaks from design/vref_curv.spice (its device comments):
* cold: node nc takes 5.5/3 J less 1 unit = 5.5/3 (I_C - 5/11 I0) into the 3-unit diode,
*   xoc1 mirrors it at g_c = 12/36, so I_cold = g_ce (I_C - a I0)
* hot: node nh takes 3.775/3 J less 1 unit = 3.775/3 (b I0 - I_C) from the
*   1-unit pfet diode, xoh1 mirrors it at g_h = 1.5, so I_hot = g_he (b I0 - I_C)
let a = 1 - 3/5.5
let g_ce = (12/36)*(5.5/3)
let b = 1 - 3/3.775
let g_he = 1.5*(3.775/3)

* find the cold break: I_cold falls through 2 % of I0 (sweep step 5 K)
let kc = -1
let k = 0
while k < n-1
  if kc < 0
    if rc[k] >= 0.02
      if rc[k+1] < 0.02
        let kc = k
      end
    end
  end
  let k = k + 1
end
if kc < 0
  echo "Error: no cold breakpoint: I_cold never crosses 2 % of I0"
else
  if kc < 1
    echo "Error: cold breakpoint within 5 K of -40 C: no room for its slope"
  else
    let f = (0.02 - rc[kc])/(rc[kc+1] - rc[kc])
    let t_cold_c = t[kc] + f*(t[kc+1] - t[kc])
    echo "t_cold_c = $&t_cold_c"
    * take the chord over the 5 K beyond the crossing, where I_cold is linear in I_C
    let r5 = rc[kc-1] + f*(rc[kc] - rc[kc-1])
    let drdt = (0.02 - r5)/5
    * divide by g_ce times I_C/I0 at the chord's middle, a + r/g_ce
    let slope_cold_pct_k = 100*drdt/(g_ce*a + (0.02 + r5)/2)
    echo "slope_cold_pct_k = $&slope_cold_pct_k"
  end
end

* find the hot break: I_hot rises through 2 % of I0
let kh = -1
let k = 0
while k < n-1
  if kh < 0
    if rh[k] < 0.02
      if rh[k+1] >= 0.02
        let kh = k
      end
    end
  end
  let k = k + 1
end
if kh < 0
  echo "Error: no hot breakpoint: I_hot never crosses 2 % of I0"
else
  if kh > n-3
    echo "Error: hot breakpoint within 5 K of 125 C: no room for its slope"
  else
    let f = (0.02 - rh[kh])/(rh[kh+1] - rh[kh])
    let t_hot_c = t[kh] + f*(t[kh+1] - t[kh])
    echo "t_hot_c = $&t_hot_c"
    let r5 = rh[kh+1] + f*(rh[kh+2] - rh[kh+1])
    let drdt = (r5 - 0.02)/5
    * divide by g_he times I_C/I0 at the chord's middle, b - r/g_he; sign: I_hot = -g_he dI_C
    let slope_hot_pct_k = -100*drdt/(g_he*b - (0.02 + r5)/2)
    echo "slope_hot_pct_k = $&slope_hot_pct_k"
  end
end

* read the leakage with the correction off: largest of either current
setplot dc2
let off_max_na = 1e9*vecmax(abs(i(vvref)))
let off_hot = 1e9*vecmax(abs(i(vpa)))
if off_hot > off_max_na
  let off_max_na = off_hot
end
echo "off_max_na = $&off_max_na"
.endc
.end
