core vref: settled VREF of ctat + ptat from a transient, for mismatch samples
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
save v(vref) v(vg)
tran 50n 20u
meas tran vr find v(vref) at=19.5u
meas tran vgx find v(vg) at=19.5u
let vref_mv = vr*1000
let vg_mv = vgx*1000
* alive: VREF inside 0.7 to 0.95 V, else a failing value
if (vr lt 0.7) or (vr gt 0.95)
  let vref_mv = -1
end
echo "vref_mv = $&vref_mv"
echo "vg_mv = $&vg_mv"
.endc
.end
