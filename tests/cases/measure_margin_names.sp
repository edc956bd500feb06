margins with one name short
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mg values 0.2 0.12 (-0.03)
set mg_names = ( m1 m2 )
set figure = margin_mv
source benches/measure/margin.ctl
.endc
.end
