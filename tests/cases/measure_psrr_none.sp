supply rejection with no output phasor
* expect error
v1 a 0 dc 1.8 ac 1
r1 a 0 1k
.control
ac lin 1 10k 10k
set figure = psrr_db
source benches/measure/psrr.ctl
.endc
.end
