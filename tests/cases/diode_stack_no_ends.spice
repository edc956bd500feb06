* a subcircuit that never ends
.subckt no_ends VDD VSS VBP
xp1 a VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
xd1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
