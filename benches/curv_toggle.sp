curvature block: CCEN toggled low, high, low at -40 and 125 C
.include build/dev/bias_fixture.spice
.include design/vref_curv.spice

* feed the block through 1 ohm, the fixture from the same supply
vsup vsup 0 {vdd}
rdd vsup vddb 1
xf vsup 0 vbp vbpc vbn vbnc bias_fixture

* hold VREF and PA, read what the block injects
vvref vrefn 0 0.82
vpa pan 0 0.55
xload 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* toggle CCEN with 5 ns CMOS edges through 1 kohm: low, high at 20 us, low at 220 us
vccen ccs 0 dc 0 pwl(0 0 20u 0 20.005u {vdd} 220u {vdd} 220.005u 0 420u 0)
rccen ccs ccen 1k
xdut vddb 0 vbp vbpc vbn vbnc ccen vrefn pan vref_curv
bt tn 0 v=temper

.control
set num_threads=1
save v(tn) v(vsup) i(vvref) i(vpa)
let tl = vector(2)
let tl[0] = -40
let tl[1] = 125
let j = 0
while j < 2
  let tset = tl[j]
  option temp=$&tset
  * DC values with CCEN high and low
  alter vccen dc=0
  op
  let vhi = v(vsup)
  alter vccen dc=$&vhi
  op
  let iv = i(vvref)
  let ip = i(vpa)
  let on_cold = ((abs(iv)-iv) + (abs(ip)-ip))/2*1e9
  let on_hot = ((abs(iv)+iv) + (abs(ip)+ip))/2*1e9
  set son_cold = $&on_cold
  set son_hot = $&on_hot
  alter vccen dc=0
  op
  let iv = i(vvref)
  let ip = i(vpa)
  let off_cold = ((abs(iv)-iv) + (abs(ip)-ip))/2*1e9
  let off_hot = ((abs(iv)+iv) + (abs(ip)+ip))/2*1e9
  set soff_cold = $&off_cold
  set soff_hot = $&off_hot
  * the transient, read at the end of each phase
  option method=gear
  tran 50n 420u 0 200n
  let iv = i(vvref)
  let ip = i(vpa)
  let cold = ((abs(iv)-iv) + (abs(ip)-ip))/2*1e9
  let hot = ((abs(iv)+iv) + (abs(ip)+ip))/2*1e9
  linearize cold hot
  let on_cold = $son_cold
  let on_hot = $son_hot
  let off_cold = $soff_cold
  let off_hot = $soff_hot
  let c_off0 = cold[380]
  let h_off0 = hot[380]
  let c_on = cold[4380]
  let h_on = hot[4380]
  let c_off1 = cold[8380]
  let h_off1 = hot[8380]
  * landing error against DC, worst of both currents, in nA
  let eon = vector(2)
  let eon[0] = abs(c_on - on_cold)
  let eon[1] = abs(h_on - on_hot)
  let e_on = vecmax(eon)
  let eoff = vector(4)
  let eoff[0] = abs(c_off0 - off_cold)
  let eoff[1] = abs(h_off0 - off_hot)
  let eoff[2] = abs(c_off1 - off_cold)
  let eoff[3] = abs(h_off1 - off_hot)
  let e_off = vecmax(eoff)
  * settling of the active current to 1 % after each CCEN edge, in us
  if tset < 0
    set tag = m40
    let act = cold
    let dcon = on_cold
  else
    set tag = 125
    let act = hot
    let dcon = on_hot
  end
  let err = abs(act - dcon)
  let k = 400
  let kon = 400
  while k < 4400
    if err[k] > 0.01*dcon
      let kon = k
    end
    let k = k + 1
  end
  let k = 4400
  let koff = 4400
  while k < 8400
    if abs(act[k]) > 0.01*dcon
      let koff = k
    end
    let k = k + 1
  end
  let t_on = (kon - 400)*0.05
  let t_off = (koff - 4400)*0.05
  echo "icold_dc_on_{$tag}_na = $&on_cold"
  echo "icold_tran_on_{$tag}_na = $&c_on"
  echo "ihot_dc_on_{$tag}_na = $&on_hot"
  echo "ihot_tran_on_{$tag}_na = $&h_on"
  echo "icold_dc_off_{$tag}_na = $&off_cold"
  echo "icold_tran_off_{$tag}_na = $&c_off1"
  echo "ihot_dc_off_{$tag}_na = $&off_hot"
  echo "ihot_tran_off_{$tag}_na = $&h_off1"
  echo "land_err_on_{$tag}_na = $&e_on"
  echo "land_err_off_{$tag}_na = $&e_off"
  echo "settle_on_{$tag}_us = $&t_on"
  echo "settle_off_{$tag}_us = $&t_off"
  wrdata curv_toggle_{$tag}.dat cold hot
  destroy all
  let j = j + 1
end
.endc
.end
