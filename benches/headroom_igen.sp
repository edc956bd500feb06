headroom_igen: VDS - VDSAT of every saturated generator device
* feed and the two blocks
vsup vdd0 0 {vdd}
rdd vdd0 vdd 1
x1 vdd 0 vbp vbpc vbn vbnc vref_igen
x2 vdd 0 vbp vbpc vbn vbnc vref_startup
* unit copies as the other blocks draw them
xcu c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcc c2 vbpc c1 vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vm c2 0 0.8
xnc cn vbnc n1 0 sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnu n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vmn cn 0 0.8
.control
save vdd vbp vbpc vbn vbnc x2.kick i(vm)
op
let i0 = i(vm)*1e6
echo "i0_ua = $&i0"
echo "kick = $&v(x2.kick)"
let worst = 10
* margin of each device meant to be saturated
let hd = abs(@m.x1.xna2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xna2.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xna2_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xnb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnb2.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xnb2_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xm1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xm2_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2_1.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xm2_1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xm2_16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm2_16.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xm2_16_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xm4_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm4_1.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xm4_1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xnn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnn1.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xnn1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xnn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnn2.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xnn2_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnp.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xnp_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpa1.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpa1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpa2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpa2.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpa2_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpb1.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpb1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpb2.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpb2_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xp41.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xp41.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xp41_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xp42.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xp42.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xp42_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpn1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpn1.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpn1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpn2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpn2.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpn2_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.x1.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpc1.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xpc1_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.xcu.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcu.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xcu_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.xcc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcc.msky130_fd_pr__pfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xcc_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.xnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xnc.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xnc_mv = $&hdm"
if hd < worst
  let worst = hd
end
let hd = abs(@m.xnu.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xnu.msky130_fd_pr__nfet_01v8[vdsat])
let hdm = hd*1000
echo "hd_xnu_mv = $&hdm"
if hd < worst
  let worst = hd
end
let worstm = worst*1000
echo "worst_margin_mv = $&worstm"
.endc
.end
