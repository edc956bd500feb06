* a diode on a triode device gated from the diode's gate, each half in two parallel units
.subckt triode VDD VSS VBP VG
xp1 VG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed
xda VG VG x VSS sky130_fd_pr__nfet_01v8 w=8 l=2 $ diode unit 1
xdb VG VG x VSS sky130_fd_pr__nfet_01v8 w=8 l=2 $ diode unit 2
xta x VG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 $ triode unit 1
xtb x VG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 $ triode unit 2
.ends
