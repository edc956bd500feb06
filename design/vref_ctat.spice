* vref_ctat: VG = VTH + VOV33 + VDS34, diode M33 on triode M34
.subckt vref_ctat VDD VSS VBP VBPC VG
* feed k_c = 2 unit currents
XPU1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ PU unit: one I0, the generator's own unit (900 um^2)
XPU2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ unit PU: second I0 (k_c = 2)
XPC1 VG VBPC P1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: holds PU at VSD 0.15-0.25 V
XPC2 VG VBPC P2 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: cascode of the second copy
* stack composite diode
XM33A VG VG X VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ M33 half: W/L 12 in all, weak-moderate inversion for a steep CTAT VGS; 48 um^2 for 0.5 mV sigma
XM33B VG VG X VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ M33 half: second unit for a centroid with M34
XM34A X VG VSS VSS sky130_fd_pr__nfet_01v8 w=2.55 l=20 ad=0.74 as=0.74 pd=5.68 ps=5.68 $ M34 half: W/L 0.255 in all levels the first-order ends at tt (833.8 / 834.2 mV at -40 / 125 C, CCEN low); W trims the slope
XM34B X VG VSS VSS sky130_fd_pr__nfet_01v8 w=2.55 l=20 ad=0.74 as=0.74 pd=5.68 ps=5.68 $ M34 half: 102 um^2 in all keeps conductance error near 0.5%
.ends
