core sensitivities at 27 C: slope and level against design steps and injections
.include build/dev/bias_fixture.spice
* fixture copy with I0 raised by 1%
.subckt bias_fixture_up VDD VSS VBP VBPC VBN VBNC
.param wpw=2 lpw=6 wnw=1 lnw=8
* ideal I0 rising as T^0.2
b1 VBP VSS i = 1.01u*((temper+273.15)/300.15)^0.2
xpu d1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=7 as=7 pd=49 ps=49
xpc VBP VBPC d1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.5 as=3.5 pd=25 ps=25
b2 VBPC VSS i = 1.01u*((temper+273.15)/300.15)^0.2
xpw VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=wpw l=lpw ad=0.3 as=0.3 pd=2.6 ps=2.6
b3 VDD VBN i = 1.01u*((temper+273.15)/300.15)^0.2
xnc VBN VBNC d2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.5 as=3.5 pd=25 ps=25
xnu d2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.5 as=3.5 pd=25 ps=25
b4 VDD VBNC i = 1.01u*((temper+273.15)/300.15)^0.2
xnw VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=wnw l=lnw ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends

* design-step variants (bench copies)
.subckt ctat_kc3 VDD VSS VBP VBPC VG
* feed k_c = 2 unit currents
XPU1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: one I0, 144 um^2 for 1% ratio
XPU2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: second I0 (k_c = 2)
XPC1 VG VBPC P1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: holds PU at VSD 0.15-0.25 V
XPC2 VG VBPC P2 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: cascode of the second copy
XPU3 P3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ third I0: k_c = 3
XPC3 VG VBPC P3 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ its cascode
* stack composite diode
XM33A VG VG X VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ M33 half: W/L 12 in all, weak-moderate inversion for a steep CTAT VGS; 48 um^2 for 0.5 mV sigma
XM33B VG VG X VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ M33 half: second unit for a centroid with M34
XM34A X VG VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ M34 half: W/L 0.28 in all sets VDS34 0.165 V at -40 C, 0.20 V at 27 C; W trims the slope
XM34B X VG VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=20 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ M34 half: 112 um^2 in all keeps conductance error under 0.5%
.ends

.subckt ctat_w34 VDD VSS VBP VBPC VG
* feed k_c = 2 unit currents
XPU1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: one I0, 144 um^2 for 1% ratio
XPU2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: second I0 (k_c = 2)
XPC1 VG VBPC P1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: holds PU at VSD 0.15-0.25 V
XPC2 VG VBPC P2 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: cascode of the second copy
* stack composite diode
XM33A VG VG X VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ M33 half: W/L 12 in all, weak-moderate inversion for a steep CTAT VGS; 48 um^2 for 0.5 mV sigma
XM33B VG VG X VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ M33 half: second unit for a centroid with M34
XM34A X VG VSS VSS sky130_fd_pr__nfet_01v8 w=3.08 l=20 ad=0.89 as=0.89 pd=6.74 ps=6.74 $ M34 half: W/L 0.28 in all sets VDS34 0.165 V at -40 C, 0.20 V at 27 C; W trims the slope
XM34B X VG VSS VSS sky130_fd_pr__nfet_01v8 w=3.08 l=20 ad=0.89 as=0.89 pd=6.74 ps=6.74 $ M34 half: 112 um^2 in all keeps conductance error under 0.5%
.ends

.subckt ptat_l2 VDD VSS VBP VBPC VBN VBNC VG VREF PA
* pair MA (2 units) and MB (1 unit)
XMA1 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MA unit: 40 um^2 for 0.53 mV sigma, moderate inversion
XMA2 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MA unit: pair ratio 2 sets the dVGS slope
XMB1 VREF VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MB: one unit, 2x the density of MA
* tail I_T = 2 I0
XNT1 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit NU: no cascode, S is only 0.17 V at -40 C
XNT2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit NU: second I0
* mirror load, L2 = 1, low-voltage cascoded
XM39 Q39 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: diode side, gate on the cascode drain PA
XM39C PA VBPC Q39 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: keeps M39 at the VSD of M40
XM40 Q40 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: L2 = 1, 144 um^2 for 1% ratio
XM40C VREF VBPC Q40 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: output cascode for PSRR
XM40B Q40B PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ L2 = 2
XM40BC VREF VBPC Q40B VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ its cascode
.ends

.subckt ptat_na3 VDD VSS VBP VBPC VBN VBNC VG VREF PA
* pair MA (2 units) and MB (1 unit)
XMA1 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MA unit: 40 um^2 for 0.53 mV sigma, moderate inversion
XMA2 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MA unit: pair ratio 2 sets the dVGS slope
XMB1 VREF VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MB: one unit, 2x the density of MA
* tail I_T = 2 I0
XNT1 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit NU: no cascode, S is only 0.17 V at -40 C
XNT2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit NU: second I0
* mirror load, L2 = 1, low-voltage cascoded
XM39 Q39 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: diode side, gate on the cascode drain PA
XM39C PA VBPC Q39 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: keeps M39 at the VSD of M40
XM40 Q40 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: L2 = 1, 144 um^2 for 1% ratio
XM40C VREF VBPC Q40 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: output cascode for PSRR
XMA3 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair ratio 3
.ends

* supply through 1 ohm
vdd vdd0 0 {vdd}
rdd vdd0 vdd 1
* one core per case, each with its own bias, 11 pF of load
xf_nom vdd 0 vbp_nom vbpc_nom vbn_nom vbnc_nom bias_fixture
xc_nom vdd 0 vbp_nom vbpc_nom vg_nom vref_ctat
xp_nom vdd 0 vbp_nom vbpc_nom vbn_nom vbnc_nom vg_nom vref_nom pa_nom vref_ptat
xcf_nom vref_nom 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_nom 0 vref_nom 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
xf_kc vdd 0 vbp_kc vbpc_kc vbn_kc vbnc_kc bias_fixture
xc_kc vdd 0 vbp_kc vbpc_kc vg_kc ctat_kc3
xp_kc vdd 0 vbp_kc vbpc_kc vbn_kc vbnc_kc vg_kc vref_kc pa_kc vref_ptat
xcf_kc vref_kc 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_kc 0 vref_kc 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
xf_w34 vdd 0 vbp_w34 vbpc_w34 vbn_w34 vbnc_w34 bias_fixture
xc_w34 vdd 0 vbp_w34 vbpc_w34 vg_w34 ctat_w34
xp_w34 vdd 0 vbp_w34 vbpc_w34 vbn_w34 vbnc_w34 vg_w34 vref_w34 pa_w34 vref_ptat
xcf_w34 vref_w34 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_w34 0 vref_w34 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
xf_l2 vdd 0 vbp_l2 vbpc_l2 vbn_l2 vbnc_l2 bias_fixture
xc_l2 vdd 0 vbp_l2 vbpc_l2 vg_l2 vref_ctat
xp_l2 vdd 0 vbp_l2 vbpc_l2 vbn_l2 vbnc_l2 vg_l2 vref_l2 pa_l2 ptat_l2
xcf_l2 vref_l2 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_l2 0 vref_l2 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
xf_na vdd 0 vbp_na vbpc_na vbn_na vbnc_na bias_fixture
xc_na vdd 0 vbp_na vbpc_na vg_na vref_ctat
xp_na vdd 0 vbp_na vbpc_na vbn_na vbnc_na vg_na vref_na pa_na ptat_na3
xcf_na vref_na 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_na 0 vref_na 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
xf_inj vdd 0 vbp_inj vbpc_inj vbn_inj vbnc_inj bias_fixture
xc_inj vdd 0 vbp_inj vbpc_inj vg_inj vref_ctat
xp_inj vdd 0 vbp_inj vbpc_inj vbn_inj vbnc_inj vg_inj vref_inj pa_inj vref_ptat
xcf_inj vref_inj 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_inj 0 vref_inj 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
iinj 0 vref_inj 100n
xf_pa vdd 0 vbp_pa vbpc_pa vbn_pa vbnc_pa bias_fixture
xc_pa vdd 0 vbp_pa vbpc_pa vg_pa vref_ctat
xp_pa vdd 0 vbp_pa vbpc_pa vbn_pa vbnc_pa vg_pa vref_pa pa_pa vref_ptat
xcf_pa vref_pa 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_pa 0 vref_pa 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
ipa pa_pa 0 100n
xf_i0 vdd 0 vbp_i0 vbpc_i0 vbn_i0 vbnc_i0 bias_fixture_up
xc_i0 vdd 0 vbp_i0 vbpc_i0 vg_i0 vref_ctat
xp_i0 vdd 0 vbp_i0 vbpc_i0 vbn_i0 vbnc_i0 vg_i0 vref_i0 pa_i0 vref_ptat
xcf_i0 vref_i0 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld_i0 0 vref_i0 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
.nodeset v(vref_nom)=0.82 v(vg_nom)=0.77 v(vref_kc)=0.82 v(vg_kc)=0.77 v(vref_w34)=0.82 v(vg_w34)=0.77 v(vref_l2)=0.82 v(vg_l2)=0.77 v(vref_na)=0.82 v(vg_na)=0.77 v(vref_inj)=0.82 v(vg_inj)=0.77 v(vref_pa)=0.82 v(vg_pa)=0.77 v(vref_i0)=0.82 v(vg_i0)=0.77
.control
save v(vref_nom) v(vref_kc) v(vref_w34) v(vref_l2) v(vref_na) v(vref_inj) v(vref_pa) v(vref_i0) v(xc_nom.x) v(xc_w34.x)
dc temp 22 32 5
* slope and level at 27 C, then their change per step
let v_nom = v(vref_nom)[1]
let s_nom = (v(vref_nom)[2]-v(vref_nom)[0])/10*1000
let v_kc = v(vref_kc)[1]
let s_kc = (v(vref_kc)[2]-v(vref_kc)[0])/10*1000
let v_w34 = v(vref_w34)[1]
let s_w34 = (v(vref_w34)[2]-v(vref_w34)[0])/10*1000
let v_l2 = v(vref_l2)[1]
let s_l2 = (v(vref_l2)[2]-v(vref_l2)[0])/10*1000
let v_na = v(vref_na)[1]
let s_na = (v(vref_na)[2]-v(vref_na)[0])/10*1000
let v_inj = v(vref_inj)[1]
let s_inj = (v(vref_inj)[2]-v(vref_inj)[0])/10*1000
let v_pa = v(vref_pa)[1]
let s_pa = (v(vref_pa)[2]-v(vref_pa)[0])/10*1000
let v_i0 = v(vref_i0)[1]
let s_i0 = (v(vref_i0)[2]-v(vref_i0)[0])/10*1000
let dvdt_mv_k = s_nom
let vref_27 = v_nom
let dv_kc_mv = (v_kc-v_nom)*1000
let ds_kc_uv_k = (s_kc-s_nom)*1000
let dv_w34_10pct_mv = (v_w34-v_nom)*1000
let ds_w34_10pct_uv_k = (s_w34-s_nom)*1000
let dv_l2_mv = (v_l2-v_nom)*1000
let ds_l2_uv_k = (s_l2-s_nom)*1000
let dv_pair_ratio_mv = (v_na-v_nom)*1000
let ds_pair_ratio_uv_k = (s_na-s_nom)*1000
let dvds34_w34_mv = (v(xc_w34.x)[1]-v(xc_nom.x)[1])*1000
let dv_src_vref_100n_mv = (v_inj-v_nom)*1000
let dv_sink_pa_100n_mv = (v_pa-v_nom)*1000
let dv_i0_1pct_mv = (v_i0-v_nom)*1000
echo "vref_27 = $&vref_27"
echo "dvdt_mv_k = $&dvdt_mv_k"
echo "dv_kc_mv = $&dv_kc_mv"
echo "ds_kc_uv_k = $&ds_kc_uv_k"
echo "dv_w34_10pct_mv = $&dv_w34_10pct_mv"
echo "ds_w34_10pct_uv_k = $&ds_w34_10pct_uv_k"
echo "dv_l2_mv = $&dv_l2_mv"
echo "ds_l2_uv_k = $&ds_l2_uv_k"
echo "dv_pair_ratio_mv = $&dv_pair_ratio_mv"
echo "ds_pair_ratio_uv_k = $&ds_pair_ratio_uv_k"
echo "dvds34_w34_mv = $&dvds34_w34_mv"
echo "dv_src_vref_100n_mv = $&dv_src_vref_100n_mv"
echo "dv_sink_pa_100n_mv = $&dv_sink_pa_100n_mv"
echo "dv_i0_1pct_mv = $&dv_i0_1pct_mv"
.endc
.end
