* BUNTING-VREF top level

.subckt bunting_vref VDD VSS VREF CCEN

* start-up and unit current
xstart VDD VSS VBP VBPC VBN VBNC vref_startup
xigen VDD VSS VBP VBPC VBN VBNC vref_igen

* first-order reference
xctat VDD VSS VBP VBPC VG vref_ctat
xptat VDD VSS VBP VBPC VBN VBNC VG VREF PA vref_ptat

* curvature correction
xcurv VDD VSS VBP VBPC VBN VBNC CCEN VREF PA vref_curv

* output filter, 10.2 pF in six 29 um squares (the generator's largest is 30 um)
xcf1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* decouple bias lines to their own rail, 0.98 pF each in 30 x 16 um: four fit above the CTAT stage
xdbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=16
xdbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=16
xdbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=16
xdbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=16

.ends bunting_vref
