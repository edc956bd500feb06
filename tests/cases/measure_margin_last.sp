worst margin last in the list and negative: 200, 120, -30 mV
* expect margin_mv -30 1e-6
r1 a 0 1
v1 a 0 0
.control
op
compose mg values 0.2 0.12 (-0.03)
set mg_names = ( m1 m2 m3 )
set figure = margin_mv
source benches/measure/margin.ctl
.endc
.end
