core stability: loop gain broken at MB's gate, and a 10 nA load step into VREF
.include build/dev/bias_fixture.spice
* bench copy of vref_ptat with MB's gate brought out as GB
.subckt ptat_brk VDD VSS VBP VBPC VBN VBNC VG VREF PA GB
XMA1 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 PA VG S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1 VREF GB S VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNT1 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNT2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM39 Q39 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM39C PA VBPC Q39 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM40 Q40 PA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM40C VREF VBPC Q40 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
* supply through 1 ohm
vdd vdd0 0 {vdd}
rdd vdd0 vdd 1
* loop-break copy: voltage injection at MB's gate (a gate, so no loading)
xf1 vdd 0 vbp1 vbpc1 vbn1 vbnc1 bias_fixture
xc1 vdd 0 vbp1 vbpc1 vg1 vref_ctat
xp1 vdd 0 vbp1 vbpc1 vbn1 vbnc1 vg1 vref1 pa1 gb1 ptat_brk
vinj gb1 vref1 dc 0 ac 1
xcf1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld1 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
* closed-loop copy with the load step
xf2 vdd 0 vbp2 vbpc2 vbn2 vbnc2 bias_fixture
xc2 vdd 0 vbp2 vbpc2 vg2 vref_ctat
xp2 vdd 0 vbp2 vbpc2 vbn2 vbnc2 vg2 vref2 pa2 vref_ptat
xcf2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 mf=1 m=1
xld2 0 vref2 0 0 sky130_fd_pr__nfet_01v8 w=25 l=4.5 ad=7.25 as=7.25 pd=58.58 ps=58.58
istep 0 vref2 dc 0 pulse(0 10n 5u 10n 10n 1 2)
.nodeset v(vref1)=0.82 v(vg1)=0.77 v(vref2)=0.82 v(vg2)=0.77
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.control
save v(vref1) v(gb1) v(pa1) v(vref2)
ac dec 40 100 100meg
let tl = -v(vref1)/v(gb1)
let tm = mag(tl)
let tp = 180/pi*cph(tl)
let hp = mag(v(pa1)/v(gb1))
let f = real(frequency)
let n = length(f)
let t0 = tm[0]
* PA pole: where the gate-to-PA gain falls 3 dB below its plateau
let h0 = vecmax(hp)
let past = 0
* first crossings, defined failing values when none
let ugf = 0
let pm = -180
let fpa = 0
let i = 1
while i lt n
  if ugf eq 0
    if tm[i] lt 1
      let ugf = f[i]
      let pm = 180 + tp[i]
    end
  end
  if hp[i] ge h0*0.999
    let past = 1
  end
  if fpa eq 0
    if past gt 0
      if hp[i] lt h0/sqrt(2)
        let fpa = f[i]
      end
    end
  end
  let i = i + 1
end
let dc_gain_db = 20*log10(t0)
let pa_pole_over_ugf = 0
if ugf gt 0
  let pa_pole_over_ugf = fpa/ugf
end
echo "loop_dc_db = $&dc_gain_db"
echo "ugf_hz = $&ugf"
echo "phase_margin_deg = $&pm"
echo "pa_pole_hz = $&fpa"
echo "pa_pole_over_ugf = $&pa_pole_over_ugf"
* load step: 10 nA sourced into VREF at 5 us
tran 20n 40u
let vr = v(vref2)
meas tran v0 find v(vref2) at=4.9u
meas tran vend find v(vref2) at=39u
meas tran vpk max v(vref2) from=5u to=39u
let step_mv = (vend - v0)*1000
let overshoot_pct = 0
if abs(vend - v0) gt 1e-6
  let overshoot_pct = (vpk - vend)/(vend - v0)*100
end
if overshoot_pct lt 0
  let overshoot_pct = 0
end
let rout_kohm = (vend - v0)/10n/1000
echo "step_mv = $&step_mv"
echo "rout_kohm = $&rout_kohm"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
