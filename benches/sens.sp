BUNTING-VREF sensitivity of VREF to the unit current
.include benches/bias.inc

* the stages as the top wires them, on the real generator (vsup, rsup and the I0 copy come from bias.inc)
xctat vdd 0 vbp vbpc vg vref_ctat
xptat vdd 0 vbp vbpc vbn vbnc vg vref pa vref_ptat
xcurv vdd 0 vbp vbpc vbn vbnc ccen vref pa vref_curv
ecc ccen_drive 0 vdd 0 1
rcc ccen_drive ccen 1k

* move I0: draw a small current from the mirror's diode node, read I0 at the unit copy
idraw vbp 0 dc 0
.save v(vref) i(vi0) v(xsu.kick) v(xsu.sense)

.control
* three operating points, I0 a little below, at and a little above its own value
alter idraw dc = -10n
op
set p_lo = $curplot
alter idraw dc = 0
op
set p_mid = $curplot
alter idraw dc = 10n
op
set p_hi = $curplot

* every point must have the generator running and VREF in its window
setplot $p_lo
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl
setplot $p_hi
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl
setplot $p_mid
let run_kick = v(xsu.kick)
let run_sense = v(xsu.sense) - 0.9
source benches/measure/running.ctl

* dVREF per 1% of I0 (mV), by the central difference
let sl_vlo = {$p_lo}.v(vref) * 1e3
let sl_vhi = {$p_hi}.v(vref) * 1e3
let sl_ilo = {$p_lo}.i(vi0)
let sl_imid = {$p_mid}.i(vi0)
let sl_ihi = {$p_hi}.i(vi0)
let sens_vref_mv = {$p_mid}.v(vref) * 1e3
echo "sens_vref_mv = $&sens_vref_mv"
set figure = mv_per_pct
source benches/measure/slope.ctl
.endc
.end
