curvature block headroom: VDS - VDSAT of every device meant to be saturated
.include build/dev/bias_fixture.spice
.include design/vref_curv.spice

* feed the block through 1 ohm, the fixture from the same supply
vsup vsup 0 {vdd}
rdd vsup vddb 1
xf vsup 0 vbp vbpc vbn vbnc bias_fixture

* hold VREF and PA, CCEN high through a real source resistance
vvref vrefn 0 0.82
vpa pan 0 0.55
xload 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vccen ccs 0 {vdd}
rccen ccs ccen 1k
xdut vddb 0 vbp vbpc vbn vbnc ccen vrefn pan vref_curv
bt tn 0 v=temper

.control
set num_threads=1
save v(tn) @m.xdut.xpg1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpg1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpg2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpg2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpf1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpf1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpf2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpf2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xj1c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xj1c.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xpc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpc1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xpc2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpc2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xjc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xjc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xjc1c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xjc1c.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xph1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xph1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xph2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xph2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xjh1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xjh1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xjh1c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xjh1c.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoh1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoh1.msky130_fd_pr__pfet_01v8[vdsat]
op
* margins: the path that conducts at this temperature
let mg_xpg1 = (abs(@m.xdut.xpg1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpg1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xpg2 = (abs(@m.xdut.xpg2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpg2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xpf1 = (abs(@m.xdut.xpf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpf1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xpf2 = (abs(@m.xdut.xpf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpf2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xj1c = (abs(@m.xdut.xj1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xj1c.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xs1 = (abs(@m.xdut.xs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xpc1 = (abs(@m.xdut.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xpc2 = (abs(@m.xdut.xpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpc2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xjc1 = (abs(@m.xdut.xjc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xjc1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xjc1c = (abs(@m.xdut.xjc1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xjc1c.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xoc1 = (abs(@m.xdut.xoc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xoc1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xph1 = (abs(@m.xdut.xph1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xph1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xph2 = (abs(@m.xdut.xph2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xph2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let mg_xjh1 = (abs(@m.xdut.xjh1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xjh1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xjh1c = (abs(@m.xdut.xjh1c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xjh1c.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let mg_xoh1 = (abs(@m.xdut.xoh1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xoh1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
let t = v(tn)
let worst = 1e3
if mg_xpg1 < worst
  let worst = mg_xpg1
end
if mg_xpg2 < worst
  let worst = mg_xpg2
end
if mg_xpf1 < worst
  let worst = mg_xpf1
end
if mg_xpf2 < worst
  let worst = mg_xpf2
end
if mg_xj1c < worst
  let worst = mg_xj1c
end
if mg_xs1 < worst
  let worst = mg_xs1
end
if t < 27
  if mg_xpc1 < worst
    let worst = mg_xpc1
  end
  if mg_xpc2 < worst
    let worst = mg_xpc2
  end
  if mg_xjc1 < worst
    let worst = mg_xjc1
  end
  if mg_xjc1c < worst
    let worst = mg_xjc1c
  end
  if mg_xoc1 < worst
    let worst = mg_xoc1
  end
else
  if mg_xph1 < worst
    let worst = mg_xph1
  end
  if mg_xph2 < worst
    let worst = mg_xph2
  end
  if mg_xjh1 < worst
    let worst = mg_xjh1
  end
  if mg_xjh1c < worst
    let worst = mg_xjh1c
  end
  if mg_xoh1 < worst
    let worst = mg_xoh1
  end
end
echo "margin_xpg1_mv = $&mg_xpg1"
echo "margin_xpg2_mv = $&mg_xpg2"
echo "margin_xpf1_mv = $&mg_xpf1"
echo "margin_xpf2_mv = $&mg_xpf2"
echo "margin_xj1c_mv = $&mg_xj1c"
echo "margin_xs1_mv = $&mg_xs1"
echo "margin_xpc1_mv = $&mg_xpc1"
echo "margin_xpc2_mv = $&mg_xpc2"
echo "margin_xjc1_mv = $&mg_xjc1"
echo "margin_xjc1c_mv = $&mg_xjc1c"
echo "margin_xoc1_mv = $&mg_xoc1"
echo "margin_xph1_mv = $&mg_xph1"
echo "margin_xph2_mv = $&mg_xph2"
echo "margin_xjh1_mv = $&mg_xjh1"
echo "margin_xjh1c_mv = $&mg_xjh1c"
echo "margin_xoh1_mv = $&mg_xoh1"
echo "worst_margin_mv = $&worst"
.endc
.end
