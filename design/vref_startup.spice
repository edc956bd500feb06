* vref_startup: kick on VBP and VBPC, released by a cascoded I0 copy
.subckt vref_startup VDD VSS VBP VBPC VBN VBNC

* pull the dead PMOS lines down
xk1 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick on VBP: about 10 uA at full gate drive, L = 3 lands VBP near its final value with g4 pre-biased; off leakage in pA
xk2 VBPC kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* kick on VBPC: wakes the cascodes that VBN alone cannot reach

* sense a scaled I0 copy through the PMOS cascode
xs1 s1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PU scaled to about I0/27: keeps static current low
xs2 sense VBPC s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS cascode: no sense current while VBPC is dead
xs4 sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense diode: W/L 1/4, near 0.45 V on the copy

* release: sense and VBNC together pull the kick gate to VSS
xrel kick sense r1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16x the sense diode: sinks far more than the pull-up, kick at VSS within mV
xrel2 r1 VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series gate on VBNC: no release while the NMOS cascodes are dead
xu1 u1 VBNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up stack, gate on VBNC: full on while dead, a few nA once alive
xu2 u2 VBNC u1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3 u3 VBNC u2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4 u4 VBNC u3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu5 kick VBNC u4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
