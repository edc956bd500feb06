vref_curv block on the real generator: CCEN toggled low, high, low at -40 and 125 C
* feed the three blocks through 1 ohm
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

* drive CCEN from the supply through 1 kohm, 5 ns edges: low, high at 10 us, low at 110 us
vctl ctl 0 dc 0 pwl(0 0 10u 0 10.005u 1 110u 1 110.005u 0 210u 0)
bcc ccs 0 v=v(vsup)*v(ctl)
rccen ccs ccen 1k

* sense die temperature
btemp tsense 0 v=temper
.save i(vvref) i(vpa) v(tsense) v(xsu.kick) v(xsu.sense)

.control
* run at both ends of the range, where one correction flows
let toggle_err_na = 0
foreach tset -40 125
  option temp=$tset

  * take DC values of both currents with CCEN high, then low
  alter vctl dc=1
  op
  let dc_on_cold = -i(vvref)*1e9
  let dc_on_hot = i(vpa)*1e9
  let kick_op = abs(v(xsu.kick))
  let sense_op = v(xsu.sense)
  if kick_op > 0.05
    echo "Error: generator not running at $tset C: kick gate at $&kick_op V"
  end
  if sense_op < 0.25
    echo "Error: generator not running at $tset C: sense node at $&sense_op V"
  end
  set s_on_cold = $&dc_on_cold
  set s_on_hot = $&dc_on_hot
  alter vctl dc=0
  op
  let dc_off_cold = -i(vvref)*1e9
  let dc_off_hot = i(vpa)*1e9
  set s_off_cold = $&dc_off_cold
  set s_off_hot = $&dc_off_hot

  * toggle CCEN; gear, as trapezoidal integration leaves a false step of tens of nA
  * in an ideal source's current after a fast edge
  option method=gear
  tran 100n 210u 0 500n
  let kick_max = vecmax(abs(v(xsu.kick)))
  let sense_min = vecmin(v(xsu.sense))
  if kick_max > 0.05
    echo "Error: generator not running in the toggle at $tset C: kick gate up to $&kick_max V"
  end
  if sense_min < 0.25
    echo "Error: generator not running in the toggle at $tset C: sense node down to $&sense_min V"
  end

  * read both currents 1 us before each edge and before the end, on a 100 ns grid
  let icold = -i(vvref)*1e9
  let ihot = i(vpa)*1e9
  linearize icold ihot
  if length(icold) < 2091
    echo "Error: toggle transient at $tset C stopped early"
  end
  let c_off0 = icold[90]
  let h_off0 = ihot[90]
  let c_on = icold[1090]
  let h_on = ihot[1090]
  let c_off1 = icold[2090]
  let h_off1 = ihot[2090]

  * compare with DC, worst gap of both currents over the three phases
  let gap = vector(6)
  let gap[0] = abs(c_off0 - $s_off_cold)
  let gap[1] = abs(h_off0 - $s_off_hot)
  let gap[2] = abs(c_on - $s_on_cold)
  let gap[3] = abs(h_on - $s_on_hot)
  let gap[4] = abs(c_off1 - $s_off_cold)
  let gap[5] = abs(h_off1 - $s_off_hot)
  let worst = vecmax(gap)
  if worst > toggle_err_na
    let toggle_err_na = worst
  end
  * print the current that flows at this end, DC against transient
  if $tset < 0
    let dc_on = $s_on_cold
    echo "icold_dc_40_na = $&dc_on"
    echo "icold_tran_40_na = $&c_on"
  else
    let dc_on = $s_on_hot
    echo "ihot_dc_125_na = $&dc_on"
    echo "ihot_tran_125_na = $&h_on"
  end
  destroy all
end
echo "toggle_err_na = $&toggle_err_na"
.endc
.end
