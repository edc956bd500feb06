* vref_curv: piecewise-linear curvature correction from a CTAT shunt against I0 copies
* The shunt current I_C = I_A + I_B: A is an nfet gated one pfet VSG above VSS (overdrive |VTP| - VTN,
* up about 35% at sf), B an nfet gated one nfet VGS above an nfet reference (overdrive about that VGS,
* down about 6% at sf). At a quarter A the n/p skew cancels in the sum; both fall about 1.2 %/K against I0.
.subckt vref_curv VDD VSS VBP VBPC VBN VBNC CCEN VREF PA

* hold the shunt gate one pfet VSG above VSS (8 diode units at I0)
xpg1 pg1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ I0 unit: feeds the pfet diode
xpg2 g VBPC pg1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode unit: g free of VDD
xpd1 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 1 of 8, nwell on its source: weak inversion steepens I_C/I0
xpd2 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 2 of 8
xpd3 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 3 of 8
xpd4 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 4 of 8
xpd5 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 5 of 8
xpd6 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 6 of 8
xpd7 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 7 of 8
xpd8 VSS VSS g g sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode unit 8 of 8

* shunt A: sink I_A through an nfet held one pfet VSG above VSS (overdrive |VTP| - VTN)
xs1 d g s1 VSS sky130_fd_pr__nfet_01v8 w=0.47 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54 $ A: 5 x L=20 in series, W=0.47: I_A is a quarter of I_C, the share that cancels the n/p skew
xs2 s1 g s2 VSS sky130_fd_pr__nfet_01v8 w=0.47 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54 $ A segment 2
xs3 s2 g s3 VSS sky130_fd_pr__nfet_01v8 w=0.47 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54 $ A segment 3
xs4 s3 g s4 VSS sky130_fd_pr__nfet_01v8 w=0.47 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54 $ A segment 4
xs5 s4 g VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=20 ad=0.14 as=0.14 pd=1.54 ps=1.54 $ A segment 5

* shunt B reference in two branches, neither stacking two diodes: R's drain holds gb and the
* follower dd sets R's gate one VGS(dd) below it, so the loop holds gb = VGS(R) + VGS(dd)
xpr1 pr1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one 20 um finger of the I0 unit: R's current, I0/3
xpr2 gb VBPC pr1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode third: gb free of VDD
xr1 gb rb VSS VSS sky130_fd_pr__nfet_01v8 w=66 l=4 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ R: cancels B's threshold (L=4 tracks the L=20 segments within 3 mV at every corner); W/L 16.5 at I0/3 keeps it in weak inversion
xdd1 VDD gb rb VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ follower, W/L 32 at I0/2 in weak inversion, drawn as eight 4 um fingers (set on the extracted breakpoints): its VGS (0.55 V, -1.3 mV/K) is the threshold left in B's overdrive; its drain on VDD moves gb by -5 mV/V
xns1 rb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half NU unit: the follower's current, I0/2
xcb VSS gb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate capacitor, 1 pF on gb: makes it the loop's dominant pole (R's 2 pF gate at rb is the other): a step overshoots under 1%

* shunt B: sink I_B through the shunt's own segments, gate one VGS(dd) above R
xt1 d gb t1 VSS sky130_fd_pr__nfet_01v8 w=1.23 l=20 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ B: 5 x W=1.23 L=20 in series, overdrive about 0.4 V: three quarters of I_C
xt2 t1 gb t2 VSS sky130_fd_pr__nfet_01v8 w=1.23 l=20 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ B segment 2
xt3 t2 gb t3 VSS sky130_fd_pr__nfet_01v8 w=1.23 l=20 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ B segment 3
xt4 t3 gb t4 VSS sky130_fd_pr__nfet_01v8 w=1.23 l=20 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ B segment 4
xt5 t4 gb VSS VSS sky130_fd_pr__nfet_01v8 w=1.23 l=20 ad=0.3567 as=0.3567 pd=3.04 ps=3.04 $ B segment 5

* feed the shunt drain with c = 1 unit; surplus J = I0 - I_C
xpf1 pf1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ I0 unit above I_C at every corner
xpf2 d VBPC pf1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode unit

* take J in a cascoded NMOS diode (3 units); d sits at its VGS
xj1 nj1 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J diode unit 1 of 3; W/L 1/3 lifts d to 0.55-0.6 V: shunt stays saturated
xj1c d VBNC nj1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode: same VDS as the copies
xj2 nj2 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J diode unit 2 of 3
xj2c d VBNC nj2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xj3 nj3 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J diode unit 3 of 3
xj3c d VBNC nj3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode

* compare at the cold node: 5/3 J against 1 unit
xpc1 pc1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ I0 unit source
xpc2 nc VBPC pc1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode unit
xjc1 njc1 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 1 of 5: cold break at I_C = 2/5 I0 (near 9 C at tt)
xjc1c nc VBNC njc1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjc2 njc2 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 2 of 5
xjc2c nc VBNC njc2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjc3 njc3 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 3 of 5
xjc3c nc VBNC njc3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjc4 njc4 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 4 of 5
xjc4c nc VBNC njc4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjc5 njc5 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 5 of 5
xjc5c nc VBNC njc5 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xdc1 nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ I_cold diode unit 1 of 3
xdc2 nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ I_cold diode unit 2 of 3
xdc3 nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ I_cold diode unit 3 of 3

* compare at the hot node: 3.625/3 J against 1 unit
xph1 ph1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ I0 unit source
xph2 nh VBPC ph1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode unit
xjh1 njh1 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 1 of 3.625: hot break at I_C = 0.17 I0 (97 C at tt, extracted)
xjh1c nh VBNC njh1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjh2 njh2 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 2 of 3.6
xjh2c nh VBNC njh2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjh3 njh3 d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ J copy 3 of 3.6
xjh3c nh VBNC njh3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xjh4 njh4 d VSS VSS sky130_fd_pr__nfet_01v8 w=2.50 l=12 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ J copy 4 at 0.625 width, set on the extracted block: the hot break moves about 9 K per 0.1 copy
xjh4c nh VBNC njh4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xdh1 nh nh VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ I_hot diode, one unit

* invert CCEN for the pass gates and clamps
xinp ccb CCEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static pin: small, no static current
xinn ccb CCEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pin: small

* pass the cold gate line, clamp it to VSS when off
xtcn gc CCEN nc VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the 0.5 V line; L=1 for low leakage
xtcp gc ccb nc VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ other half of the pass gate
xclc gc ccb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp: output gate to VSS when CCEN low

* pass the hot gate line, clamp it to VDD when off
xthn gh CCEN nh VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the VDD-1.1 V line
xthp gh ccb nh VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ other half of the pass gate
xclh gh CCEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp: output gate to VDD when CCEN low

* sink I_cold from VREF: the first-order curve is a bowl, so the cold end is pulled down
xoc1 VREF gc VSS VSS sky130_fd_pr__nfet_01v8 w=7.8 l=6 ad=2.262 as=2.262 pd=16.78 ps=16.78 $ g_c = 7.8/36 in three 2.6 um fingers: set on the extracted reference, whose first-order bowl is shallower with the stacked M4 (6.5 mV against 9.5)

* source I_hot into PA: pulls the hot end down
xoh1 PA gh VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ g_h = 36/24 in three 12 um fingers, as wide as the diode's: set on the extracted reference, whose first-order hot end rises 3 mV less at 125 C than the schematic's
.ends
