chord slope of a rising line read out as q = 0.2 - mv/1.5, chord 72 to 77 C
* expect slope_pct_k -1.1009 0.001
* q falls 3m/1.5 = 2 m/K; q is 0.18667 at 72 C and 0.17667 at 77 C, middle 0.18167: -0.2/0.18167 %/K
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.02 + 0.003*(mt - 72)
let chord_from = 72
let chord_to = 77
let chord_base = 0.2
let chord_gain = -1.5
set figure = slope_pct_k
source benches/measure/chordslope.ctl
.endc
.end
