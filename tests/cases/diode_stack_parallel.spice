* four parallel diode units fed into one node
.subckt parallel VDD VSS VBP
xp1 g VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed
xd1 g g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ unit 1 of 4
xd2 g g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ unit 2 of 4
xd3 VSS g g VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ unit 3 of 4, channel ends drawn the other way
xd4 g g VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ unit 4 of 4
.ends
