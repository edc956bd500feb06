* supply events for the wake benches
* ramp = 1: from 0 to the corner's VDD in tr
* ramp = 0: a dip from VDD at tdip to vlow, edges tedge, held tlow, back to VDD
.param ramp=1 tr=10u tdip=5u tedge=100n vlow=1.0 tlow=20u
vsup vsup 0 dc {vdd} pwl(0 {(1 - ramp) * vdd}
+ {ramp * tr + (1 - ramp) * tdip} {vdd}
+ {ramp * (tr + 1u) + (1 - ramp) * (tdip + tedge)} {ramp * vdd + (1 - ramp) * vlow}
+ {ramp * (tr + 2u) + (1 - ramp) * (tdip + tedge + tlow)} {ramp * vdd + (1 - ramp) * vlow}
+ {ramp * (tr + 3u) + (1 - ramp) * (tdip + 2 * tedge + tlow)} {vdd})
