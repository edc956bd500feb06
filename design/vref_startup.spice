* vref_startup: kick on VBP and VBPC, armed until an I0 copy drawn through both cascodes wins a current comparison
.subckt vref_startup VDD VSS VBP VBPC VBN VBNC

* pull the dead PMOS lines down
xk1 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick on VBP: about 10 uA at full gate drive, slews the 50 pF of gate on VBP at 0.2 V/us and overdrives the copies a few times, which charges the 11 pF on MR's gate quickly
xk2 VBPC kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick on VBPC: wakes the cascodes, and through them VBNC and VBN

* sense copy: one path through PU, PC and NC into a cascoded diode
xs1 s1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PU scaled to W/L 0.1: 45 to 50 nA over corners (about I0/20, L 20 against the unit's 15); with the pull-up, 57 to 80 nA of static current
xs2 s2 VBPC s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PC at the PC unit's density: no copy while VBPC is dead
xs3 s2 VBNC s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NC at the NC unit's density: no copy while VBNC is dead
xs4 s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascoded diode, gate at the cascode's drain: needs only VDSAT under NC; L 8 because this mirror's offset sets most of the comparison's mismatch (sigma of the margin 2.35 nA against 3.66 nA at L 4, schematic); L 12 took the dead-VBP restart past 20 us

* current comparison: 0.7 of the copy against a fixed pull-up; once running, the copy wins by 8.8 to 24.6 nA over the corners, 1.7 to 1.95 V and -40 to 125 C, 4.8 sigma of mismatch where it is thinnest
xr1 r1 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=8 ad=0.2 as=0.2 pd=2.1 ps=2.1 $ mirror of the diode, M = 0.7: a copy at a third of I0 (1.0 V brown-out at fs) still arms the kick; at M = 2 it released at 0.13 to 0.3 and the kick did not re-arm on a brown-out at 27 C
xr2 cmp VBNC r1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NC in the mirror too: with VBNC dead the diode's gate floats up, and this keeps it from releasing
xu1 u1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up: thirty-six long units at full gate drive (strong inversion: mobility and threshold cancel), needs no bias line; its current rises by about 1.8 from 1.7 to 1.95 V, which sets the thinnest margin at 1.95 V
xu2 u2 VSS u1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3 u3 VSS u2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu4 u4 VSS u3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu5 u5 VSS u4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu6 u6 VSS u5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu7 u7 VSS u6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu8 u8 VSS u7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu9 u9 VSS u8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu10 u10 VSS u9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu11 u11 VSS u10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu12 u12 VSS u11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu13 u13 VSS u12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu14 u14 VSS u13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu15 u15 VSS u14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu16 u16 VSS u15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu17 u17 VSS u16 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu18 u18 VSS u17 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu19 u19 VSS u18 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu20 u20 VSS u19 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu21 u21 VSS u20 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu22 u22 VSS u21 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu23 u23 VSS u22 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu24 u24 VSS u23 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu25 u25 VSS u24 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu26 u26 VSS u25 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu27 u27 VSS u26 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu28 u28 VSS u27 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu29 u29 VSS u28 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu30 u30 VSS u29 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu31 u31 VSS u30 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu32 u32 VSS u31 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu33 u33 VSS u32 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu34 u34 VSS u33 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu35 u35 VSS u34 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu36 cmp VSS u35 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* arm at every supply rise: cmp follows VDD unless the copy already pulls it down
xcu cmp VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF against some 10 fF on cmp: cmp follows a 10 us ramp while the long pull-up still fills its own channel charge

* two inverters: sense high while the copy wins, kick gate driven to a rail either way
xi1p sense cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak p and strong n: switches near 0.5 V, so the pull-up re-arms within 2 us
xi1n sense cmp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short: pulls sense down as soon as cmp passes about 0.5 V
xi2p kick sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the kick gates to VDD while armed
xi2n kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the kick gates at VSS once running
.ends
