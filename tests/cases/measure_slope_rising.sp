output rising 2 mV per 1% of the current
* expect sl 2.0 0.001
r1 a 0 1
v1 a 0 0
.control
op
let sl_ilo = 0.99e-6
let sl_imid = 1e-6
let sl_ihi = 1.01e-6
let sl_vlo = 798
let sl_vhi = 802
set figure = sl
source benches/measure/slope.ctl
.endc
.end
