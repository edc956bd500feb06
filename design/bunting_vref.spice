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

* output filter, 10 pF in four 35.2 um squares
xcf1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* decouple bias lines to their own rail
xdbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads until the core is drawn
cwbp VBP VSS 20f
cwbpc VBPC VSS 20f
cwbn VBN VSS 20f
cwbnc VBNC VSS 20f
cwvg VG VSS 10f
cwpa PA VSS 10f
cwref VREF VSS 30f

.ends bunting_vref
