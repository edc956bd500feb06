curvature block: ratio slope, breakpoints, correction currents, CCEN off
.include build/dev/bias_fixture.spice
.include design/vref_curv.spice

* feed the block through 1 ohm, the fixture from the same supply
vsup vsup 0 {vdd}
vmeas vsup vs1 0
rdd vs1 vddb 1
xf vsup 0 vbp vbpc vbn vbnc bias_fixture

* hold VREF and PA, read what the block injects
vvref vrefn 0 0.82
vpa pan 0 0.55
xload 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drive CCEN high through a real source resistance
vccen ccs 0 {vdd}
rccen ccs ccen 1k

xdut vddb 0 vbp vbpc vbn vbnc ccen vrefn pan vref_curv

* read temperature as a node
bt tn 0 v=temper

.control
set num_threads=1
save v(tn) i(vvref) i(vpa) i(vmeas) v(xdut.g) v(xdut.d) v(xdut.nc) v(xdut.nh) @m.xdut.xs3.msky130_fd_pr__nfet_01v8[id]
dc temp -40 125 5
let tk = v(tn) + 273.15
let i0 = 1u*(tk/300.15)^0.2
let ic = @m.xdut.xs3.msky130_fd_pr__nfet_01v8[id]
let r = ic/i0
let s = deriv(r)/r*100
* split the injected currents into sunk (I_cold) and sourced (I_hot) parts
let iv = i(vvref)
let ip = i(vpa)
let icold = ((abs(iv)-iv) + (abs(ip)-ip))/2
let ihot = ((abs(iv)+iv) + (abs(ip)+ip))/2
let rc = icold/i0
let rh = ihot/i0
let n = length(tk)
* find the breakpoints: 2 % of I0, guarded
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
let icold_m40 = icold[0]*1e9
let icold_125 = icold[n-1]*1e9
let ihot_m40 = ihot[0]*1e9
let ihot_125 = ihot[n-1]*1e9
let ratio_m40 = r[0]
let ratio_125 = r[n-1]
let vg_m40 = v(xdut.g)[0]
let vd_m40 = v(xdut.d)[0]
echo "ratio_slope_cold_pct_per_k = $&scold"
echo "ratio_slope_hot_pct_per_k = $&shot"
echo "t_cold_c = $&tcold"
echo "t_hot_c = $&thot"
echo "icold_m40_na = $&icold_m40"
echo "icold_125_na = $&icold_125"
echo "ihot_m40_na = $&ihot_m40"
echo "ihot_125_na = $&ihot_125"
echo "ratio_m40 = $&ratio_m40"
echo "ratio_125 = $&ratio_125"
echo "vg_m40_v = $&vg_m40"
echo "vd_m40_v = $&vd_m40"
* check the shunt branch runs: gate near one pfet VSG, J positive at both ends
let alive = 0
if vg_m40 > 0.8
  if vg_m40 < 1.4
    if vd_m40 > 0.3
      if r[n-1] > 0.02
        let alive = 1
      end
    end
  end
end
echo "alive = $&alive"
destroy all

* supply current of the block at 27 C
dc temp 27 27 1
let idd = i(vmeas)*1e6
echo "idd_27_ua = $&idd"
destroy all

* switch the correction off: both currents at -40 and 125 C
alter vccen dc=0
dc temp -40 125 165
let iv = i(vvref)
let ip = i(vpa)
let icold = ((abs(iv)-iv) + (abs(ip)-ip))/2*1e9
let ihot = ((abs(iv)+iv) + (abs(ip)+ip))/2*1e9
let a = icold[0]
let b = icold[1]
let c = ihot[0]
let e = ihot[1]
echo "icold_off_m40_na = $&a"
echo "icold_off_125_na = $&b"
echo "ihot_off_m40_na = $&c"
echo "ihot_off_125_na = $&e"
.endc
.end
