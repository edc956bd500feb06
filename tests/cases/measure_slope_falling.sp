output falling 0.5 mV per 1% of the current, points given high to low
* expect sl -0.5 0.001
r1 a 0 1
v1 a 0 0
.control
op
let sl_ilo = 1.02e-6
let sl_imid = 1e-6
let sl_ihi = 0.98e-6
let sl_vlo = 799
let sl_vhi = 801
set figure = sl
source benches/measure/slope.ctl
.endc
.end
