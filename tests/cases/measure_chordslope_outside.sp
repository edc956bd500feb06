chord slope over a chord that runs past the end of the sweep
* expect error
r1 a 0 1
v1 a 0 0
.control
op
compose mt start=-40 stop=125 step=5
let mv = 0.02 + 0.003*(mt - 72)
let chord_from = 122
let chord_to = 127
let chord_base = 0.2
let chord_gain = -1.5
set figure = slope_pct_k
source benches/measure/chordslope.ctl
.endc
.end
