vref_curv block on the real generator, loaded by the real CTAT and PTAT stages: CCEN toggled low, high, low at -40 and 125 C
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

* drive CCEN from the supply through 1 kohm, 5 ns edges: low, high at 10 us, low at 110 us
vctl ctl 0 dc 0 pwl(0 0 10u 0 10.005u 1 110u 1 110.005u 0 210u 0)
bcc ccs 0 v=v(vsup)*v(ctl)
rccen ccs ccen 1k

.save i(vvref) i(vpa) v(tsense) v(vref) v(xsu.kick) v(xsu.sense)

.control
* gather every reading in one plot, as each analysis opens its own: both currents
* on the transient 1 us before each edge and before the end, and at DC in the
* same CCEN state; the kick and sense nodes of each run
setplot new
set p_all = $curplot
let tg_tran = vector(12)
let tg_dc = vector(12)
let alive_kick = vector(4)
let alive_sense = vector(4)
let alive_vref = vector(8)
let k = 0

* run at both ends of the range, where one correction flows
foreach tset -40 125
  option temp=$tset

  * take DC values of both currents with CCEN high, then low
  alter vctl dc=1
  op
  set p_on = $curplot
  alter vctl dc=0
  op
  set p_off = $curplot

  * toggle CCEN; gear, as trapezoidal integration rings on the clamped gate nodes
  * after a fast edge
  option method=gear
  tran 100n 210u 0 500n
  set p_tr = $curplot
  let kick_max = vecmax(abs(v(xsu.kick)))
  let sense_min = vecmin(v(xsu.sense))
  let vref_min = vecmin(v(vref))
  let vref_max = vecmax(v(vref))

  * put both currents on a 100 ns grid
  let icold = -i(vvref)*1e9
  let ihot = i(vpa)*1e9
  linearize icold ihot
  set p_lin = $curplot
  if length(icold) < 2091
    echo "Error: toggle transient at $tset C stopped early"
  end

  * pair off, on, off on the transient (9, 109, 209 us) with DC off, on, off
  setplot $p_all
  let tg_tran[k] = {$p_lin}.icold[90]
  let tg_tran[k+1] = {$p_lin}.ihot[90]
  let tg_tran[k+2] = {$p_lin}.icold[1090]
  let tg_tran[k+3] = {$p_lin}.ihot[1090]
  let tg_tran[k+4] = {$p_lin}.icold[2090]
  let tg_tran[k+5] = {$p_lin}.ihot[2090]
  let tg_dc[k] = -{$p_off}.i(vvref)*1e9
  let tg_dc[k+1] = {$p_off}.i(vpa)*1e9
  let tg_dc[k+2] = -{$p_on}.i(vvref)*1e9
  let tg_dc[k+3] = {$p_on}.i(vpa)*1e9
  let tg_dc[k+4] = tg_dc[k]
  let tg_dc[k+5] = tg_dc[k+1]
  let alive_kick[k/3] = abs({$p_on}.v(xsu.kick))
  let alive_sense[k/3] = {$p_on}.v(xsu.sense) - 0.9
  let alive_kick[k/3+1] = {$p_tr}.kick_max
  let alive_sense[k/3+1] = {$p_tr}.sense_min - 0.9
  let alive_vref[2*k/3] = {$p_on}.v(vref)
  let alive_vref[2*k/3+1] = {$p_off}.v(vref)
  let alive_vref[2*k/3+2] = {$p_tr}.vref_min
  let alive_vref[2*k/3+3] = {$p_tr}.vref_max

  * print the current that flows at this end, DC against transient
  if $tset < 0
    let dc_on = tg_dc[k+2]
    let tran_on = tg_tran[k+2]
    echo "icold_dc_40_na = $&dc_on"
    echo "icold_tran_40_na = $&tran_on"
  else
    let dc_on = tg_dc[k+3]
    let tran_on = tg_tran[k+3]
    echo "ihot_dc_125_na = $&dc_on"
    echo "ihot_tran_125_na = $&tran_on"
  end
  let k = k + 6
end

* check the generator and the loaded reference ran at DC and through each toggle
setplot $p_all
source benches/measure/alive.ctl

* compare the transient with DC: worst gap of both currents over the three phases
setplot $p_all
let gap_a = tg_tran
let gap_b = tg_dc
set figure = toggle_err_na
source benches/measure/worstgap.ctl
.endc
.end
