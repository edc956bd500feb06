supply rejection of an RC low-pass at 10 kHz, corner 1 kHz (20.04 dB)
* expect psrr_db 20.04 0.02
v1 a 0 dc 1.8 ac 1
r1 a b 1k
c1 b 0 159.155n
.control
ac lin 1 10k 10k
let mv = v(b)
set figure = psrr_db
source benches/measure/psrr.ctl
.endc
.end
