* a transistor line with three nodes before its model
.subckt few_nodes VDD VSS
xd1 a a VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
