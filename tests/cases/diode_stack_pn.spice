* pfet diodes over nfet diodes, drains shared: two branches, since the rails join none
.SUBCKT pn vdd vss
XDP D D VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ pfet diode from VDD
XDN d d VSS VSS sky130_fd_pr__nfet_01v8
+ w=4 l=1 $ nfet diode to VSS, node names in another case
XDP2 e e VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 $ a second pair on the same rails
XDN2 e e VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ENDS pn
