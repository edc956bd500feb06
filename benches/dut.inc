* reference under test, supply resistance and gate load
.param ccen_on=1
rsup vsup vdd 1
xdut vdd 0 vref ccen bunting_vref

* tie CCEN to the supply through a driver's resistance
ecc ccen_drive 0 vdd 0 {ccen_on}
rcc ccen_drive ccen 1k

* load VREF with a 1 pF gate (120 um^2 of thin oxide)
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.5 as=3.5 pd=25 ps=25

* sense die temperature for the measures
btemp tsense 0 v = temper
