worst margin first in the list: 50, 200, 100 mV
* expect margin_mv 50 1e-6
r1 a 0 1
v1 a 0 0
.control
op
compose mg values 0.05 0.2 0.1
set mg_names = ( m1 m2 m3 )
set figure = margin_mv
source benches/measure/margin.ctl
.endc
.end
