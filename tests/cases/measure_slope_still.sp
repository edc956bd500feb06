a current that does not move gives no slope
* expect error
r1 a 0 1
v1 a 0 0
.control
op
let sl_ilo = 1e-6
let sl_imid = 1e-6
let sl_ihi = 1e-6
let sl_vlo = 799
let sl_vhi = 801
set figure = sl
source benches/measure/slope.ctl
.endc
.end
