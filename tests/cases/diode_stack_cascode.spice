* two nfet diodes with a cascode between them: still one branch, listed from its middle
.subckt cascode VDD VSS VBP VBNC
xc1 b VBNC c VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ cascode, not a diode
xp1 a VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed
xd1 a a b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ upper diode, drain a
xd2 VSS c c VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ lower diode drawn source first: drain c all the same
.ends
