BUNTING-VREF headroom: worst VDS - VDSAT of the saturated devices at 1.65 V (schematic only)
.include design/bunting_vref.spice
.include benches/dut.inc
* feed the trough of the supply square wave, a fixed 1.65 V
vsup vsup 0 1.65
.save v(vref) v(vdd) v(xdut.xstart.kick) v(xdut.xstart.sense)

.control
op

* list the devices meant to be saturated; left out: the triode M34 units, MR and the
* lower units of the M4 stack, the start-up kick, mirror, pull-up and inverter devices, the CCEN
* inverter, pass gates and clamps, the lower segments of the long shunt
set n_igen = ( xigen.xna2 xigen.xm1 xigen.xnb2 xigen.xm2_1 xigen.xm2_2 xigen.xm2_3 xigen.xm2_4 xigen.xm2_5 xigen.xm2_6 xigen.xm2_7 xigen.xm2_8 xigen.xm2_9 xigen.xm2_10 xigen.xm2_11 xigen.xm2_12 xigen.xm2_13 xigen.xm2_14 xigen.xm2_15 xigen.xm2_16 xigen.xm4_1 xigen.xnn2 xigen.xnn1 xigen.xnw xigen.xnpc xigen.xnp )
set p_igen = ( xigen.xpa1 xigen.xpa2 xigen.xpb1 xigen.xpb2 xigen.xp41 xigen.xp42 xigen.xpn1 xigen.xpn2 xigen.xpc1 xigen.xpc2 xigen.xpw )
set n_start = ( xstart.xs3 xstart.xs4 )
set p_start = ( xstart.xs1 xstart.xs2 )
set n_core = ( xctat.xm33a xctat.xm33b xptat.xma1 xptat.xma2 xptat.xmb1 xptat.xnt1 xptat.xnt2 xptat.xmac xptat.xmbc xptat.xnb1 )
set p_core = ( xctat.xpu1 xctat.xpu2 xctat.xpc1 xctat.xpc2 xptat.xm39 xptat.xm39c xptat.xm40 xptat.xm40c xptat.xpb )
set n_curv = ( xcurv.xs1 xcurv.xt1 xcurv.xdd1 xcurv.xr1 xcurv.xns1 xcurv.xj1 xcurv.xj1c xcurv.xj2 xcurv.xj2c xcurv.xj3 xcurv.xj3c )
set p_curv = ( xcurv.xpg1 xcurv.xpg2 xcurv.xpr1 xcurv.xpr2 xcurv.xpd1 xcurv.xpd2 xcurv.xpd3 xcurv.xpd4 xcurv.xpd5 xcurv.xpd6 xcurv.xpd7 xcurv.xpd8 xcurv.xpf1 xcurv.xpf2 )
* add each comparator only while its correction flows: the idle side of a comparator is meant to be in triode
set n_cold = ( xcurv.xjc1 xcurv.xjc1c xcurv.xjc2 xcurv.xjc2c xcurv.xjc3 xcurv.xjc3c xcurv.xjc4 xcurv.xjc4c xcurv.xjc5 xcurv.xjc5c xcurv.xdc1 xcurv.xdc2 xcurv.xdc3 xcurv.xoc1 )
set p_cold = ( xcurv.xpc1 xcurv.xpc2 )
set n_hot = ( xcurv.xjh1 xcurv.xjh1c xcurv.xjh2 xcurv.xjh2c xcurv.xjh3 xcurv.xjh3c xcurv.xjh4 xcurv.xjh4c )
set p_hot = ( xcurv.xph1 xcurv.xph2 xcurv.xdh1 xcurv.xoh1 )
let i_unit = abs(@m.xdut.xctat.xpu1.msky130_fd_pr__pfet_01v8[id])
let i_cold = abs(@m.xdut.xcurv.xoc1.msky130_fd_pr__nfet_01v8[id])
let i_hot = abs(@m.xdut.xcurv.xoh1.msky130_fd_pr__pfet_01v8[id])
set nlist = ( $n_igen $n_start $n_core $n_curv )
set plist = ( $p_igen $p_start $p_core $p_curv )
if i_cold > 0.02*i_unit
  set nlist = ( $nlist $n_cold )
  set plist = ( $plist $p_cold )
else
  echo "cold comparator idle, left out"
end
if i_hot > 0.02*i_unit
  set nlist = ( $nlist $n_hot )
  set plist = ( $plist $p_hot )
else
  echo "hot comparator idle, left out"
end

* read VDS - VDSAT of every listed device, nfets then pfets
set mg_names = ( $nlist $plist )
let nd = 0
foreach d $mg_names
  let nd = nd + 1
end
let mg = vector(nd)
let k = 0
foreach d $nlist
  let mg[k] = abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  let k = k + 1
end
foreach d $plist
  let mg[k] = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  let k = k + 1
end

* find the worst margin over both lists (sourcing a measure replaces the circuit:
* every device reading comes first)
set figure = margin_mv
source benches/measure/margin.ctl

* check the reference runs (last: sourcing the check replaces the circuit)
let alive_vref = v(vref)
let alive_kick = v(xdut.xstart.kick)
let alive_sense = v(xdut.xstart.sense) - 0.9
source benches/measure/alive.ctl
.endc
.end
