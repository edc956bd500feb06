* two nfet diodes stacked in one branch
.subckt two_nfets VDD VSS VBP
xp1 a VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed
xd1 a a b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ upper diode, drain a
xd2 b b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ lower diode, drain b
.ends
