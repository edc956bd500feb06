igen block bench: unit current, its temperature law
* feed and the two blocks
vsup vdd0 0 {vdd}
rdd vdd0 vdd 1
x1 vdd 0 vbp vbpc vbn vbnc vref_igen
x2 vdd 0 vbp vbpc vbn vbnc vref_startup
* PMOS unit copy drawn into 0.8 V
xcu c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc c2 vbpc c1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm c2 0 0.8
* NMOS unit copy drawn from 0.8 V
xnc cn vbnc n1 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vmn cn 0 0.8
.control
op
let i0 = i(vm)*1e6
let in0 = -i(vmn)*1e6
let idd = -i(vsup)*1e6
let ratio = idd/i0
echo "i0_ua = $&i0"
echo "i0n_ua = $&in0"
echo "idd_ua = $&idd"
echo "idd_over_i0 = $&ratio"
let vxm = v(x1.x)*1000
echo "vx_mv = $&vxm"
echo "vbp = $&v(vbp)"
echo "vbpc = $&v(vbpc)"
echo "vbn = $&v(vbn)"
echo "vbnc = $&v(vbnc)"
echo "va = $&v(x1.a)"
echo "vg4 = $&v(x1.g4)"
echo "kick = $&v(x2.kick)"
echo "sense = $&v(x2.sense)"
let vsdpu = v(vdd)-v(x1.a1)
echo "vsd_pu = $&vsdpu"
echo "vds_nu = $&v(x1.n2)"
echo "vb2 = $&v(x1.b2)"
echo "va2 = $&v(x1.a2)"
* temperature law: fit I0 = c T^x, and I0 / T^(2+ute) with ute of the pair's bin
dc temp -40 125 5
let ivec = i(vm)
let tk = vector(length(ivec))*5+233.15
let lnt = ln(tk)
let li = ln(i(vm))
let mx = mean(lnt)
let my = mean(li)
let sxy = mean(lnt*li) - mx*my
let sxx = mean(lnt*lnt) - mx*mx
let xlaw = sxy/sxx
let dev = li - (my + xlaw*(lnt-mx))
let devpct = 100*(exp(vecmax(abs(dev)))-1)
echo "law_exp = $&xlaw"
echo "law_dev_pct = $&devpct"
let ute = -1.8134
let nrm = i(vm)/exp((2+ute)*lnt)
let flat = 100*(vecmax(nrm)/vecmin(nrm)-1)
let nrmm = mean(nrm)
let flatdev = 100*vecmax(abs(nrm/nrmm-1))
echo "flat_pkpk_pct = $&flat"
echo "flat_dev_pct = $&flatdev"
let ilo = i(vm)[0]*1e6
let ihi = i(vm)[length(tk)-1]*1e6
echo "i0_m40_ua = $&ilo"
echo "i0_125_ua = $&ihi"
let kmax = vecmax(v(x2.kick))
let smin = vecmin(v(x2.sense))
echo "kick_max_sweep = $&kmax"
echo "sense_min_sweep = $&smin"
.endc
.end
