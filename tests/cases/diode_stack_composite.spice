* a composite diode: one long device in three series segments on one gate
.subckt composite VDD VSS VBP
xp1 g VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed
xs1 g g s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=10 $ top segment: drain on the gate
xs2 s1 g s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=10 $ middle segment
xs3 s2 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 $ bottom segment
.ends
