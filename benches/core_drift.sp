core drift: VREF of ctat + ptat over temperature, ideal fixture bias
.include build/dev/bias_fixture.spice
* supply through 1 ohm
vdd vdd0 0 {vdd}
rdd vdd0 vdd 1
* bias and core
xf vdd 0 vbp vbpc vbn vbnc bias_fixture
xc vdd 0 vbp vbpc vg vref_ctat
xp vdd 0 vbp vbpc vbn vbnc vg vref pa vref_ptat
* output filter and 1 pF gate load
xcf vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
.nodeset v(vref)=0.8 v(vg)=0.77
.control
save v(vref) v(vg) v(xc.x) v(xp.s) v(pa)
dc temp -40 125 5
let vr = v(vref)
let mx = vecmax(vr)
let mn = vecmin(vr)
let av = mean(vr)
let tc_ppm = (mx-mn)/(av*165)*1e6
* VREF at the five points (index = (T+40)/5)
let vref_m40 = vr[0]
let vref_m10 = vr[6]
let vref_27 = vr[13]
let vref_70 = vr[22]
let vref_125 = vr[33]
let vg_27 = v(vg)[13]
let vds34_m40 = v(xc.x)[0]
let vds34_27 = v(xc.x)[13]
let vs_m40 = v(xp.s)[0]
* slope at 27 C from the 25 and 30 C points
let dvdt_mv_k = (vr[14]-vr[13])/5*1000
* alive: VREF inside 0.7 to 0.95 V at every point
let alive = (mn gt 0.7) and (mx lt 0.95)
let vref_max = mx
* a dead or runaway core fails every figure
if alive eq 0
  let tc_ppm = 9999
  let vref_27 = -1
end
let vref_min = mn
echo "vref = $&vref_27"
echo "vref_max = $&vref_max"
echo "vref_min = $&vref_min"
echo "tc_ppm = $&tc_ppm"
echo "vref_m40 = $&vref_m40"
echo "vref_m10 = $&vref_m10"
echo "vref_27 = $&vref_27"
echo "vref_70 = $&vref_70"
echo "vref_125 = $&vref_125"
echo "dvdt_mv_k = $&dvdt_mv_k"
echo "vg_27 = $&vg_27"
echo "vds34_m40 = $&vds34_m40"
echo "vds34_27 = $&vds34_27"
echo "vs_m40 = $&vs_m40"
echo "alive = $&alive"
.endc
.end
