* vref_ptat: VREF = VG + dVGS of a pair with mirror load in unity feedback
.subckt vref_ptat VDD VSS VBP VBPC VBN VBNC VG VREF PA
* pair MA (2 units) and MB (1 unit)
XMA1 DA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MA unit: 40 um^2 for 0.53 mV sigma, moderate inversion
XMA2 DA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MA unit: pair ratio 2 sets the dVGS slope
XMB1 DB VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MB: one unit, 2x the density of MA

* cascode both drains
XMAC PA VCAS DA VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NC unit: PA follows VDD, DA does not; VDSAT 45 mV leaves 75 mV margin at 1.65 V, ss, -40 C
XMBC VREF VCAS DB VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NC unit: same size and current as XMAC, so MB works at MA's VDS

* bias the cascode gates near 1.0 V at every corner
XPB VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half PU: I0/2 feed
XNB1 VCAS VCAS NB VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, W/L 1/36 in all: its PTAT overdrive offsets the falling VTH, VCAS 0.93-1.07 V
XNB2 NB VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower diode unit (triode): l=20 centres DA between S + VDSAT_A and PA - VDSAT_C at ss, -40 C

* tail I_T = 2 I0
XNT1 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit NU: no cascode, S is only 0.17 V at -40 C
XNT2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit NU: second I0

* mirror load, L2 = 1, low-voltage cascoded
XM39 Q39 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: diode side, gate on the cascode drain PA
XM39C PA VBPC Q39 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: keeps M39 at the VSD of M40
XM40 Q40 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit PU: L2 = 1, 144 um^2 for 1% ratio
XM40C VREF VBPC Q40 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PC: output cascode for PSRR
.ends
