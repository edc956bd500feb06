startup_block: generator and start-up from a 10 us supply ramp, then a 200 mV dip
* supply: ramp to the corner supply, 200 mV 2 us dip at 60 us, through 1 ohm
vsup vdd0 0 pwl(0 0 10u {vdd} 60u {vdd} 60.1u {vdd-0.2} 62.1u {vdd-0.2} 62.2u {vdd})
rdd vdd0 vdd 1
* the two blocks, start-up fed through meters
x1 vdd 0 vbp vbpc vbn vbnc vref_igen
vsuu vdd vddsu 0
vsud vsssu 0 0
x2 vddsu vsssu vbp vbpc vbn vbnc vref_startup
* line decoupling, 1 pF MIM each
xc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc3 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* gate loads: 12 PMOS unit copies, the first one metered
xcu1 c1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc1 cm vbpc c1_1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm cm 0 0.8
xcu2 c1_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc2 cl vbpc c1_2 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu3 c1_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc3 cl vbpc c1_3 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu4 c1_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc4 cl vbpc c1_4 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu5 c1_5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc5 cl vbpc c1_5 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu6 c1_6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc6 cl vbpc c1_6 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu7 c1_7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc7 cl vbpc c1_7 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu8 c1_8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc8 cl vbpc c1_8 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu9 c1_9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc9 cl vbpc c1_9 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu10 c1_10 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc10 cl vbpc c1_10 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu11 c1_11 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc11 cl vbpc c1_11 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcu12 c1_12 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc12 cl vbpc c1_12 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vl cl 0 0.8
* gate loads: 8 NMOS unit copies
xnc1 nl vbnc n1_1 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu1 n1_1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc2 nl vbnc n1_2 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu2 n1_2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc3 nl vbnc n1_3 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu3 n1_3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc4 nl vbnc n1_4 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu4 n1_4 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc5 nl vbnc n1_5 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu5 n1_5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc6 nl vbnc n1_6 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu6 n1_6 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc7 nl vbnc n1_7 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu7 n1_7 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc8 nl vbnc n1_8 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu8 n1_8 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vnl nl 0 0.8
.options method=gear
.control
save vdd i(vm) i(vsuu) i(vsud) x2.kick x2.sense vbp vbpc vbn vbnc
tran 20n 80u 0 20n
* settled value before the dip, and the last time outside 1 %
meas tran ifin find i(vm) at=55u
let err = abs(i(vm)/ifin - 1)
let tset = vecmax(time * (err gt 0.01) * (time lt 55e-6))
let tsetus = tset*1e6
let i0 = ifin*1e6
echo "i0_ua = $&i0"
echo "t_settle_us = $&tsetus"
* after the dip: recovery time from the end of the dip and end value
let tdip = vecmax(time * (err gt 0.01)) - 62.2e-6
let tdipus = tdip*1e6
echo "t_dip_settle_us = $&tdipus"
meas tran iend find i(vm) at=80u
let endpct = 100*(iend/ifin-1)
echo "i0_end_dev_pct = $&endpct"
* kick gate drive and start-up current once running
meas tran vk find v(x2.kick) at=55u
meas tran vke find v(x2.kick) at=80u
let vkm = vk*1000
let vkem = vke*1000
echo "kick_vgs_mv = $&vkm"
echo "kick_vgs_end_mv = $&vkem"
meas tran isu find i(vsud) at=55u
meas tran isuu find i(vsuu) at=55u
let isun = isu*1e9
let ikick = (isu - isuu)*1e9
echo "startup_static_na = $&isun"
echo "kick_off_na = $&ikick"
meas tran vs find v(x2.sense) at=55u
echo "sense_v = $&vs"
.endc
.end
