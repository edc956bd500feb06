chord slope of a falling line read out as q = 0.3 + mv/0.5, chord 8 to 3 C
* expect slope_pct_k -2.2222 0.002
* q = 0.3 + 2 mv falls 8 m/K; q is 0.34 at 8 C and 0.38 at 3 C, middle 0.36: -0.8/0.36 %/K
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.02 - 0.004*(mt - 8)
let chord_from = 8
let chord_to = 3
let chord_base = 0.3
let chord_gain = 0.5
set figure = slope_pct_k
source benches/measure/chordslope.ctl
.endc
.end
