* a follower pair: each gate on the other's channel, neither a diode
.subckt follower VDD VSS VBP VBN
xp1 gb VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 $ feed into gb
xf1 VDD gb rb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ follower: gate gb, source rb
xf2 gb rb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ gate rb, drain gb
xn1 rb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 $ sink under the follower
xsub gb rb VDD VSS other_cell $ a call is not a transistor
.ends
