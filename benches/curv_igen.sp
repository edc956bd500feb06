curvature block on the unit-current generator: ratio slope and breakpoints
.include design/vref_startup.spice
.include design/vref_igen.spice
.include design/vref_curv.spice

* feed the blocks through 1 ohm
vsup vsup 0 {vdd}
rdd vsup vdd 1
xsu vdd 0 vbp vbpc vbn vbnc vref_startup
xig vdd 0 vbp vbpc vbn vbnc vref_igen

* copy I0 out through one PMOS unit to read it
xcu c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc cn vbpc c1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vi0 cn 0 0.9

* hold VREF and PA, read what the block injects
vvref vrefn 0 0.82
vpa pan 0 0.55
xload 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vccen ccs 0 {vdd}
rccen ccs ccen 1k
xdut vdd 0 vbp vbpc vbn vbnc ccen vrefn pan vref_curv
bt tn 0 v=temper

.control
set num_threads=1
save v(tn) i(vvref) i(vpa) i(vi0) v(vbp) @m.xdut.xs3.msky130_fd_pr__nfet_01v8[id]
dc temp -40 125 5
let i0 = i(vi0)
let ic = @m.xdut.xs3.msky130_fd_pr__nfet_01v8[id]
let r = ic/i0
let s = deriv(r)/r*100
let iv = i(vvref)
let ip = i(vpa)
let icold = ((abs(iv)-iv) + (abs(ip)-ip))/2
let ihot = ((abs(iv)+iv) + (abs(ip)+ip))/2
let rc = icold/i0
let rh = ihot/i0
let n = length(r)
let tcold = -999
let scold = 0
let k = 0
while k < n-1
  if rc[k] >= 0.02
    if rc[k+1] < 0.02
      let f = (0.02 - rc[k])/(rc[k+1] - rc[k])
      let tcold = v(tn)[k] + f*(v(tn)[k+1] - v(tn)[k])
      let scold = s[k] + f*(s[k+1] - s[k])
    end
  end
  let k = k + 1
end
let thot = 999
let shot = 0
let k = 0
while k < n-1
  if rh[k] < 0.02
    if rh[k+1] >= 0.02
      let f = (0.02 - rh[k])/(rh[k+1] - rh[k])
      let thot = v(tn)[k] + f*(v(tn)[k+1] - v(tn)[k])
      let shot = s[k] + f*(s[k+1] - s[k])
    end
  end
  let k = k + 1
end
let i0min = vecmin(i0)*1e6
let i0max = vecmax(i0)*1e6
let icold_m40 = icold[0]*1e9
let ihot_125 = ihot[n-1]*1e9
echo "i0_min_ua = $&i0min"
echo "i0_max_ua = $&i0max"
echo "ratio_slope_cold_pct_per_k = $&scold"
echo "ratio_slope_hot_pct_per_k = $&shot"
echo "t_cold_c = $&tcold"
echo "t_hot_c = $&thot"
echo "icold_m40_na = $&icold_m40"
echo "ihot_125_na = $&ihot_125"
.endc
.end
