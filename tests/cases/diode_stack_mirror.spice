* a diode whose gate also feeds two mirror gates, one copy into a pfet diode
.subckt mirror VDD VSS VBP
xp1 g VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed
xd1 g g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ reference diode
xm1 o1 g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ copy into the pfet diode
xm2 o2 g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ copy into a feed
xdp o1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ pfet diode on the copy
xp2 o2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed against the second copy
xc1 o2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ a cap carries no DC current
.ends
