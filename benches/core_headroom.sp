core headroom: VDS - VDSAT of every saturated ctat and ptat device, ss -40 C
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
.nodeset v(vref)=0.82 v(vg)=0.77
.control
save v(vref) v(vg) v(xc.x) v(xp.s) v(pa)
* margins at 1.70 V
alter vdd dc = 1.70
op
let worst = 9
set wname = none
let mg = abs(@m.xc.xm33a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xm33a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xc_xm33a_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xm33a
end
let mg = abs(@m.xc.xm33b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xm33b.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xc_xm33b_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xm33b
end
let mg = abs(@m.xp.xma1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xma1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xma1_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xma1
end
let mg = abs(@m.xp.xma2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xma2.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xma2_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xma2
end
let mg = abs(@m.xp.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xmb1_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xmb1
end
let mg = abs(@m.xp.xnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xnt1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xnt1_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xnt1
end
let mg = abs(@m.xp.xnt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xnt2.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xnt2_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xnt2
end
let mg = abs(@m.xc.xpu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpu1.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpu1_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpu1
end
let mg = abs(@m.xc.xpu2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpu2.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpu2_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpu2
end
let mg = abs(@m.xc.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpc1_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpc1
end
let mg = abs(@m.xc.xpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpc2.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpc2_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpc2
end
let mg = abs(@m.xp.xm39.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm39.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm39_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm39
end
let mg = abs(@m.xp.xm39c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm39c.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm39c_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm39c
end
let mg = abs(@m.xp.xm40.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm40.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm40_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm40
end
let mg = abs(@m.xp.xm40c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm40c.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm40c_170 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm40c
end
let alive = (v(vref) gt 0.7) and (v(vref) lt 0.95)
let vr = v(vref)
let vs = v(xp.s)
let vpa = v(pa)
if alive eq 0
  let worst = -1
end
echo "worst_device_170: $wname"
echo "worst_margin_170 = $&worst"
echo "vref_170 = $&vr"
echo "vs_170 = $&vs"
echo "vpa_170 = $&vpa"
echo "alive_170 = $&alive"
* M34 must stay in triode: VDS - VDSAT below zero
let t34 = abs(@m.xc.xm34a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xm34a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m34_triode_170 = $&t34"
* margins at 1.65 V
alter vdd dc = 1.65
op
let worst = 9
set wname = none
let mg = abs(@m.xc.xm33a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xm33a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xc_xm33a_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xm33a
end
let mg = abs(@m.xc.xm33b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xm33b.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xc_xm33b_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xm33b
end
let mg = abs(@m.xp.xma1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xma1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xma1_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xma1
end
let mg = abs(@m.xp.xma2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xma2.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xma2_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xma2
end
let mg = abs(@m.xp.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xmb1_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xmb1
end
let mg = abs(@m.xp.xnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xnt1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xnt1_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xnt1
end
let mg = abs(@m.xp.xnt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xp.xnt2.msky130_fd_pr__nfet_01v8[vdsat])
echo "m_xp_xnt2_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xnt2
end
let mg = abs(@m.xc.xpu1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpu1.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpu1_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpu1
end
let mg = abs(@m.xc.xpu2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpu2.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpu2_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpu2
end
let mg = abs(@m.xc.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpc1_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpc1
end
let mg = abs(@m.xc.xpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpc2.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xc_xpc2_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xc_xpc2
end
let mg = abs(@m.xp.xm39.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm39.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm39_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm39
end
let mg = abs(@m.xp.xm39c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm39c.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm39c_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm39c
end
let mg = abs(@m.xp.xm40.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm40.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm40_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm40
end
let mg = abs(@m.xp.xm40c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xp.xm40c.msky130_fd_pr__pfet_01v8[vdsat])
echo "m_xp_xm40c_165 = $&mg"
if mg lt worst
  let worst = mg
  set wname = xp_xm40c
end
let alive = (v(vref) gt 0.7) and (v(vref) lt 0.95)
let vr = v(vref)
let vs = v(xp.s)
let vpa = v(pa)
if alive eq 0
  let worst = -1
end
echo "worst_device_165: $wname"
echo "worst_margin_165 = $&worst"
echo "vref_165 = $&vr"
echo "vs_165 = $&vs"
echo "vpa_165 = $&vpa"
echo "alive_165 = $&alive"
* M34 must stay in triode: VDS - VDSAT below zero
let t34 = abs(@m.xc.xm34a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.xm34a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m34_triode_165 = $&t34"
.endc
.end
