# Design notes

Each entry is a failure met while designing BUNTING-VREF, with its cause and the fix. Figures are from schematic runs of the benches named.

## Generator (`vref_igen`)

**I0 fell with temperature (fitted exponent -0.12).** M1 and M2 at W/L near 1 ran in moderate inversion, where the slope factor and body effect change with temperature, so VX was not PTAT and VX/T fell 12% over the range. Fix: M1 and M2 units at W/L 6 (W=36 L=6), which gives an exponent of 0.15 and a flatness of about 4% (`igen`).

**sigma(I0) was 4.5%.** The generator mirror's mismatch moves VX, and a shallow triode MR (VX/VOV4 near 0.4) made I0 about 3.5 times as sensitive as the square law. Fix: 1600 um^2 mirror devices, a six-unit M4 stack for a higher VOV4 and a three-unit MR. sigma(I0) is now 1.1 to 1.3% (30 samples), still above the 1% allocation (see the error budget).

**The sense copy never conducted.** A narrow pfet (W=1 L=12) on VBP stayed off, and an NMOS cascode above the sense diode starved the path, so the kick stayed at 0.6 V. Fix: a W=3 L=20 PMOS sense copy through the PMOS cascode only, with VBNC checked by a series nfet in the release path.

**Every copy carried 6% more than I0.** The mirror reference was an 80/20 device while the copies were 24/6 units, and a 24/6 copy of an 80/20 diode does not carry the diode's current (different L, different channel-length modulation and short-channel terms): the copies ran 3.6 to 8.1% high over corners and temperature, and the pairs could not share a common-centroid row. Series-parallel composites of the small unit do not match a single large device either (2 to 9% low in an `igen` run). Fix: one PMOS unit, W=60 L=15 (900 um^2), for the mirror reference and every VBP copy; a copy then carries I0 to within 0.01% (`igen`, tt). Cost: the exact copies lowered the correction currents, so the curvature block was retuned, and the unit copy's own mismatch (0.75%) comes on top of the generator's (0.86%), so `unit_current_sigma` reads 1.13% (see `signoff/pending`).

**Equal units exposed the temperature law.** With exact copies I0 / T^(2+ute) strayed 5.72% from its mean at tt (row limit 5%). Fix: M1 and the 16 M2 units widened from W=36 to W=48 (L=6), deeper in weak inversion: 4.38 to 4.57% at the five corners (`igen`).

**The self-bias loop's return ratio was 0.71 and its slow mode about 14 us.** With MR's gate from M4 alone, MR's overdrive is the whole of VGS4 - VT, which goes as the square root of I0, so the loop feeds back at least half of any change, and the moderate inversion of M1 and M2 adds the rest: a current drawn from VBP moved the unit copy by 3.4 times as much (`igen`, return_ratio 0.71 at tt, extracted). VBP's 50 pF of gate against gm (1 - L) then gave a slow mode of 13 to 14 us, which set every start, restart and wake time. Fix: M4 is stacked on MR's drain node x (two units in series, W=7 L=18.5), MR is one unit of the same size, and the VBNC diode also takes its source from x, so MR carries about 2.55 I0 and its overdrive is n VX + VOV4, of which only VOV4 follows I0; a rise of I0 is partly taken back from M2. The return ratio is 0.29 to 0.38 over the five corners and -40 to 125 C, the slow mode 4.5 to 4.9 us, MR's gate line carries 3.3 pF instead of 11, and I0 stays within 2% of its former law (schematic, a loop-break deck that scales the copies on VBP by 0.5%; the `igen` bench's drawn-current reading agrees within 0.02).

**MR and M4 as single devices of different widths broke the temperature law.** With MR at W=9.4 and M4 at W=6 the flatness ran from 2.3 to 19% over corners, worse as I0 rose: the two widths fall in different model bins, whose temperature parameters differ, so M4's and MR's thresholds no longer cancel. A narrow unit (W=3.1) read I0 10% low for the same reason. Fix: MR and M4 from one unit in one bin (W=7, L=18.5).

**Some sizings of the stacked M4 had no running point.** With MR at W=5 and twice I0 into M4 the loop could not hold itself up: the start-up sat half on (kick gate 0.64 V) with I0 at 0.445 uA, and the drawn-current reading of the return ratio came out near 0. The running check in the benches fails such a state.

**M4 on x with only its own I0 into x left the return ratio at 0.43 to 0.58.** The weight of the VX path grows with the current injected into x. Feeding M4 with two I0 would cost a unit of supply current; the VBNC diode's I0/2, moved onto x, gives the same at no cost. Moving that diode at L=16 raised VBNC by 0.11 V and lifted the NMOS cascodes' sources, so it is L=6, which keeps VBNC within -3.5 to +8.6 mV of its former value.

## Start-up (`vref_startup`, with the generator)

**VREF took 40.9 us to settle after a 10 us ramp (ss, 125 C; 36.7 us at tt).** The kick drove the copies for only about 0.5 us before the sense copy released it, so the 11 pF on MR's gate (g4, from M4 and MR) was still at 0.2 to 0.7 V. I0 then fell to 0.65 I0 and crept back with the loop's slow mode, a time constant of 9 to 11 us at every corner (g4 and VBP capacitance over a loop gain near 0.55). At -40 C the longer kick overcharged g4 and I0 came down from above instead. Fix: an nfet follower on VBPC pre-biases g4 during the ramp and turns off when the kick pulls VBPC down (VGS at most -0.14 V once running, fA off), and the VBP kick is lengthened to L = 3 so that it does not overdrive the copies at release. Worst settling is now 28.1 us (ff, -40 C) (`startup`).

**Halving the generator mirror area alone made start-up slower (42.8 us).** A smaller VBP capacitance shortened the slow mode by 2 us, but it also shortened the kick, which released with g4 even lower. Fix: pre-bias g4 first (see above). A 1024 um^2 mirror with the pre-bias reaches 24.5 us, but raises sigma(I0) by 12 to 14% (200 samples), so the 1600 um^2 mirror is kept.

**A weaker kick left VBP high for several microseconds.** With L = 6 to 16, or with a series diode to stop VBP near its final value, the kick released at 0.1 to 0.3 I0. At that current MR's gate is low, so the loop gain is low and the generator takes tens of microseconds to reach I0 (up to 79 us). Fix: keep a strong kick and pre-bias g4.

**Pre-biasing M1's gate (node a) as well overcharged g4.** Once VBNC came up, the M2 branch pulled VBP below its final value, the copies ran at 5 uA, and g4 reached 1.1 V. Settling at -40 and 27 C was 31 to 33 us. Fix: pre-bias g4 only.

**A 0.25 pF VBNC decoupling made settling erratic (up to 46.7 us).** The release came earlier, but the landing then moved from one corner to another. Fix: keep 1 pF on every bias line.

**A second stable state: the kick could not arm while VBP was low and VBPC dead.** From VBP = 0, VBPC = VDD, VBN = 0 and the kick gate at 0 (`.ic` without `uic`) VREF stayed at 14 to 342 mV for 1 ms with the supply drawing 5.5 to 9.5 uA. The pull-up that armed the kick was gated by VBNC, which came from an uncascoded half copy that ran at full VSG while VBP was low; VBPC and VBN held each other dead. Fix: the kick is armed until an I0 copy drawn through PU, PC and NC wins a current comparison against a fixed pull-up (30 long PMOS units, gate at VSS, 12 to 29 nA); VBNC's half copy runs through a PC unit and VBPC's pull-down through an NC unit, so no cascode line is held alive by a copy while the other is dead; a 35 fF MIM from the comparison node to VDD arms the kick on every supply rise. From that state VREF now settles in 37 to 47 us (`restart`, row `restart_latched`).

**The running check passed a dead reference.** At ss, -40 C the old 1/4 sense diode reached 0.25 V on leakage through the dead PC cascode, so only the VREF window caught the state above. Fix: `sense` is now a rail-level logic node (high only while the cascoded copy wins the comparison) and the benches require it above 0.9 V; `tests/cases/measure_*_sense_leak.sp` hold the old state's values and must fail on the sense check alone.

**A brown-out to 1.0 V did not re-arm the kick.** VBNC kept its charge on its VSS decoupling, so the kick stayed off and the generator crept back at about 3 mV/us (80 to 91 us after the supply's return). With the new start-up the kick re-arms on the supply's rise, but at 27 C the copies still conduct at 1.0 V, so it is not re-armed there, MR's gate sags to about 0.66 V and the generator climbs back along its slow mode (`startup`, row `brownout_restart`, up to 59 us at ss_cold).

**The generator's slow mode sets every restart time.** A 20 mV step on VBP decays with a time constant of about 14 us at ss_cold, 27 C: VBP carries about 50 pF of gate (the precision PMOS units) and MR's gate 11 pF. Forcing VBNC dead leaves M1's gate at VDD, so a current surge follows when VBNC returns and the kick never fires; the tail after it takes about 40 us (rows `restart_vbnc_dead`, `restart_latched`).

**Holding MR's gate through the kick broke the operating point.** To hand g4 over within about 20 mV of its running value, a switch in M4's diode connection held g4 while the kick acted, with a delayed release, a power-up flag and a follower that lifted a low g4. It brought `brownout_restart` and `startup` within 40 us at every corner, but `op` then found a mid-point state (kick gate 0.53 V, hold half open, I0 at a third), so `igen` and `headroom` could not measure, and `restart_vbp_dead`, `restart_vbnc_dead` and `restart_latched` still missed at 125 C (40.0 to 41.8 us at ff_hot and sf). A held g4 that starts low also made a new lock-up at constant supply. Not kept.

**The kick released too early to re-arm on a brown-out.** Comparing twice the copy against the pull-up released the kick once the copy reached 0.13 to 0.3 of its running value, so at 27 C, where the copies still conduct at 1.0 V, the kick was never re-armed and VREF took up to 59 us after the supply's return (ss_cold). Fix: the comparison takes 0.7 of the copy, which releases at 0.4 to 0.85 of its running value, and two bypass diodes across the generator's NMOS cascodes (node a to M1's drain, VBN to its NU drain; off while running, and what they pass still ends in the same device) keep a and VBN near their running values while VBNC is dead, so M2 does not surge when VBNC returns. `brownout_restart` is now 34.3 to 37.3 us at the five corners and `restart_vbnc_dead` 40.5 to 41.9 us (was 43.7 to 46.8); `restart_latched` stays at 45 to 46.6 us at 125 C, set by the generator's slow mode (`startup`, `restart`).

**A supply-level hold on the former generator did not bring the wake within 20 us.** A start-up that kicks only while a detector says the supply can carry the generator, and releases on the sense copy against a mirrored reference current instead of the 35 fF-held comparison node, cut the peaks after dips from 23 to 62% to 1 to 20% (`wake`, schematic, five corners), but settling stayed at 29 to 45 us, the 10 us start at 125 C rose to 47.5 us and the dead-VBP restart to 48 to 58 us. Causes, each seen in node waveforms: the release still hands the generator over anywhere between 0.4 and 0.85 of I0, and the former 14 us slow mode then sets the finish; the detector (a long pfet gated from an nfet diode's VGS, against a copy of the same nA reference) trips at 0.6 to 0.7 V at 125 C, where both devices are below threshold and the wider one wins by its W/L; a pfet diode over an nfet diode drifts by -5 mV/K against the generator's need of about -0.9 mV/K. Hysteresis by a switched reference copy, and a replica pfet diode on VBP to limit the kick, each made the DC operating point bistable (gmin and source stepping failed and ngspice fell back to a transient operating point at 0 V). The kick's strength is a knife-edge on that generator: xk1 at L=3 peaks 21%, L=6 7.4% with 42 us settling, L=8 and more leaves the ramps unsettled. Not kept; the start-up is unchanged.

**A kick gated by an uncascoded copy against a long pull-up chain never armed or released reliably.** To hold VBP near its running value while the cascoded sense is still off, a second comparison of an uncascoded copy against a reference from thirty long pfets (gates at VSS) into an nfet diode gated the VBP kick. Dip peaks fell to 10 to 12% (tt and ff_hot, schematic), but the 10 and 100 us ramps never settled, and at ss_cold, -40 C the 100 us ramp was left kicked. Cause: the chain's units have their bodies at VDD, so the lower ones turn off by body effect unless the bottom node sits near VDD; the diode sat at 33 mV and the reference was dead, and a node between two such chains balances pA against pA. That is also why today's comparison node needs its capacitor to VDD. Not kept; the reference for such a comparison must come from a pfet mirror whose input sits near VDD.

**The kick's length alone trades dip peaks against ramp settling.** With the faster generator, xk1 at L=3 (today) peaks 43 to 67% after dips; L=6 32 to 52% with the 100 us ramp at 24.8 us; L=10 24 to 37% with settling 24 to 28 us (`wake`, schematic, tt and ff_hot). After a dip the kick pulls VBP and VBPC to 0 V, the release waits 1.2 us for VBNC (an I0/2 copy into 1 pF) to bring up the cascoded sense, and by then VBP sits 140 mV below its running value, the PTAT stage's tail runs at several times I0, VG reaches 1.19 V and VREF slews to 1.18 V. Not kept.

**With the faster generator the former start-up settles in time but still overshoots.** After the generator's slow mode fell to about 4.5 us, the `wake` settle row is met at tt (7 to 17 us at -40, 27 and 125 C, extracted), but dips and fast ramps still peak 28 to 52% above the settled value: the comparison node's 35 fF holds the kick on after the supply returns and every PMOS copy is overdriven (W2). The row stays open.

**The start-up held the kick on, or re-armed it every 50 us, in some mismatch samples at fs, 1.95 V, -40 C.** The kick releases once 0.7 of the sense copy outweighs the pull-up chain at the comparison node. The chain runs at full gate drive, so its current rises about 1.8 times from 1.7 to 1.95 V while the copy does not, and the running margin (the extra current into the node that arms the kick, `release`) was only 4.6 nA there (extracted) against a mismatch sigma of about 3.1 nA. In 5 of 100 fixed-seed samples of the extracted reference (3, 5, 58, 86 and 89) the DC operating point held the kick gate at 0.62 to 0.65 V with VREF 5 to 6 mV high (`kick_op`). In time, samples 3 and 5 settled by 18 us and then re-armed every 48 to 56 us with VREF up to 1018 mV, so they last left the 1% band at 375.0 and 376.3 us of a 400 us record (`startup_long`, samples 1 to 5). The benches had missed it because the start-up rows run without mismatch and the only mismatch run was at tt, 1.8 V, 27 C. Most of the spread came from the mirror under the comparison (xs4, xr1 at L = 4): sigma of the margin 3.66 nA at L = 4, 2.35 at L = 8 and 1.46 at L = 16 (40 samples at fs, 1.95 V, -40 C, schematic). Fix: the pull-up has 36 units (30 before) and the mirror is at L = 8. The margin is now 8.8 to 24.6 nA at the five corners, 1.7 and 1.95 V and -40, 27 and 125 C, its sigma is 1.82 nA at the thinnest point (4.8 sigma), and none of 100 samples holds the kick (`release`, `kick_op`, `startup_long`, extracted). The rows `kick_released_mismatch` and `release_margin` keep it in CI, and `make startup-mismatch` records the 400 us runs (`doc/startup-mismatch.md`).

**Hysteresis in the comparison broke the DC operating point.** A second 0.7 mirror leg switched in by `sense` once the kick was released gave 1.4 of the copy while running and 0.7 while armed, 39.6 nA of margin and no failing sample (schematic). With the switch on xr1's drain, every DC point of `drift` at 1.95 V fell to ngspice's transient operating point at four corners (drift read 84 to 106 ppm/C), and the operating point of `wake` at ff_hot, -40 C landed at VREF 0.2 V. With its own NC cascode the leg converged, but the kick no longer re-armed when the supply returned from a 1.0 V dip at 27 C (ss_cold, fs), and the dip and the brown-out took 21.9 to 28.0 us against 13.6 us (schematic). A 79 fF comparison capacitor brought that re-arm back but slowed every restart by 2 to 3 us, a 1.05 leg failed DC again and a 1.2 leg missed the re-arm at fs. Not kept: positive feedback in the comparison puts a fold in the path of gmin and source stepping, so the operating point depends on the sizes by chance.

**A fixed ratio of 1.4, or a longer mirror, moved the restarts.** Comparing 1.4 of the copy without a switch released the kick at 0.2 to 0.4 of the running current, and the dead-VBP restart took 21.8 us and the 100 us ramp 24.2 us at ss_cold (schematic). A 42-unit chain took the dead-VBP restart to 18.8 us (schematic), and a mirror at L = 12 with 36 units to 20.3 us (extracted, ss_cold, 125 C), because the larger gate on s2 slows the sense path. Not kept. L = 8 with 36 units gives 18.4 us.

**The 30-sample sigma of I0 moved from 0.96% to 1.02% with nothing changed in the generator.** ngspice draws each device's mismatch in netlist order, and `igen` instantiated the start-up before the generator, so the start-up's six extra pull-up units shifted every draw of the generator and its copy. Fix: `benches/bias.inc` instantiates the start-up last, so those draws no longer depend on it; the same 30 seeds then give 0.85% (`igen`, extracted). Three draw sets of 30 gave 0.85, 0.96 and 1.02%, so the row sits near its 1% limit and a new draw can cross it.

## CTAT and PTAT stages (`vref_ctat`, `vref_ptat`)

**VREF rose 0.3 mV/K with a narrow M33 and a strongly inverted pair.** The composite diode's PTAT term is about n VDS34, so with VDS34 of at least 0.15 V at -40 C it already cancelled most of the threshold slope. Fix: a wide M33 (W/L 12, weak to moderate inversion adds a CTAT term), a pair ratio of 2 and L2 = 1.

**The pair source sat at 0.10 V at -40 C with pair units at W/L 0.4**, below the tail's VDSAT + 50 mV. Fix: pair units of W=10 L=4 in moderate inversion, which lifts S to 0.17 V.

**A cascoded tail did not fit under the pair.** NU plus NC needs S of about 0.4 V and S is 0.17 V. Fix: the tail is two plain NU units, with 114 mV of margin at ss, -40 C, 1.65 V. Supply rejection still comes from the cascoded PMOS mirror.

**M34 drifted into saturation** with M33 at W/L 20 and a pair ratio of 3. Fix: M33 at W/L 12 and a pair ratio of 2, which leaves M34 about 10 mV inside triode at ss, -40 C.

**Line regulation was 4.74 mV/V at ss_cold** (stretch limit 5, budget 2). PA is the PMOS diode node and follows VDD, so MA's VDS swung 0.25 V over the supply range; with gm/gds near 190 at ss, -40 C that is a 0.86 mV gate error. Fix: NMOS cascodes (one NC unit each) on both pair drains, so MB keeps MA's VDS; line regulation is now 0.28 to 0.44 mV/V at the five corners and PSRR at 10 kHz rose by about 10 dB (`line`, `psrr`).

**VBNC cannot bias the pair's cascodes.** VBNC is set for the generator's NU drains near 0.2 V; at ss, -40 C it is 0.86 V, which puts the cascode's source only about 0.05 V above S and drives MA and MB into triode (margin -47 to -17 mV). Fix: a local bias, a long nfet diode (W=1, L=16 over L=20) on an I0/2 copy, whose rising overdrive offsets the falling threshold so VCAS stays at 0.93 to 1.07 V over corners and temperature; PA - S holds two VDSAT + 50 mV with 76 mV worst margin at ss, -40 C, 1.65 V (`headroom`).

**Drift at ss_cold rose from 21.9 to 29.0 ppm/C with the cascodes.** Before them MA's VDS (0.26 to 0.31 V) differed from MB's (0.67 V), a systematic offset that happened to help the corrected curve at ss. Left as it is: the curvature block is retuned on the whole circuit.

## Curvature correction (`vref_curv`)

**The shunt leaves saturation at 1.7 V, ss, -40 C** if its current is turned round by a PMOS mirror whose diode loads its drain (0.49 V available against about 0.60 V needed). Fix: a cascoded PMOS unit feeds the shunt's drain and the surplus J = I0 - I_C goes into an NMOS diode, so the drain sits near 0.6 V. The comparators then work on J: I_cold = (c - a) I0 - J and I_hot = J - (c - b) I0.

**A single L = 50 um shunt found no model.** The nfet_01v8 bins stop at L = 20 um. Fix: three W x L20 segments in series.

**The shunt had 9 mV of margin at ff, 125 C** with the J diode built from W=12 L=6 units. Fix: J units of W=4 L=12 lift the shunt drain by about 70 mV.

**Breakpoints spread 19 C (cold) and 21 C (hot) over corners** with one pfet diode unit on the shunt gate (ratio slope about -0.8 %/K). Fix: eight diode units put the pfet in weak inversion and steepen the slope to about -1.08 %/K, so the spread fell to 13.8 and 15.4 C on an ideal bias, and 12.8 and 13.2 C on the real generator.

**The correction first bent the ends the wrong way.** The first cut raised VREF at both ends, but the first-order curve with the real generator is a bowl about 9 mV deep (ends high). Fix: the cold output sinks from VREF and the hot output sources into PA, both lowering VREF, with g_c = 10/36 and g_h = 1.5 and the hot break moved out to I_C = I0/5. Drift at tt fell from 66.9 to 26.2 ppm/C (`drift`).

**The residue after the first correction left a 3.1 mV bowl between the breakpoints** (26.2 ppm/C at tt), because the cold break sat near -17 C and the hot one near 96 C. A fit of two linear pieces to the uncorrected curve put the best breaks near 5 C and 90 C with slopes of 0.15 and 0.2 mV/K. Fix: 5.5 J copies at the cold node (break at I_C = 5/11 I0), g_c = 12/36, and 3.775 J copies at the hot node (break at I_C = 0.205 I0). Drift at tt fell to 14.8 ppm/C (`drift`). The hot break is steep in its copy count, about 9 K per 0.1 copy, because its comparator subtracts two nearly equal currents, which is also why its mismatch sigma is 4.7 C.

**The correction doubled the drift at the skew corners.** The shunt's overdrive was one pfet VSG less one nfet threshold, which moves by about +-68 mV between sf and fs, and each breakpoint moved 0.45 to 0.5 K per mV: at fs the breaks sat at -25.6 and 58.5 C, at sf the hot one vanished, and drift with CCEN high was 100.5 (sf) and 84.5 ppm/C (fs) against 69.2 and 64.5 with CCEN low. A reference of the shunt's own type cannot by itself give a CTAT ratio (every I0 copy and the specific current follow mu T^2, so once the thresholds cancel the overdrive left is PTAT). Fix: the shunt is two halves in parallel. Half A keeps the pfet-VSG gate (overdrive |VTP| - VTN, up about 35% at sf); half B is gated one nfet VGS (a W/L 80 diode in weak inversion) above an nfet reference diode (W=200 L=4, which tracks the L=20 segments within 3 mV at every corner), so its threshold cancels and it falls about 6% at sf. With A at about a quarter of I_C the skew cancels: breakpoints move 0.006 K/mV (cold) and 0.011 K/mV (hot), and spread 2.5 C and 3.1 C over the five corners and both supplies (`curv`).

**A reference built from the shunt's own L=20 segments killed the slope and the headroom.** At I0 those stacks run in strong inversion, so the reference's PTAT overdrive cancelled the CTAT drive and lifted B's gate to 1.6 V (ratio slope 0.00 %/K). Narrow W=0.42 segments did not track the reference at the skew corners (-35 / -16 / +4 mV at sf / tt / fs). Fix: the wide L=4 reference in weak inversion and B's segments at W=1.23.

**Shunt B's reference stacked two diode-connected devices in one branch**, which the specification rules out: the W/L 80 nfet diode had its source on the drain of the L=4 reference diode, both on one I0 feed. Its purpose held (the feed kept 91 mV of VDS - VDSAT at ss, 1.7 V, -40 C, schematic), but no row or test checked the rule. Fix: `scripts/diode_stack.py` (`make diode-stack`, in `make test`) walks every series branch of the six cells and fails where one holds two diode-connected elements; on the former circuit it named this branch and no other. The reference is now two branches in which no device is diode-connected: R (W=66 L=4, I0/3 from one 20 um finger of a unit) has its drain on gb and its gate on rb, and the follower dd (W=32 L=1, drain on VDD) carries I0/2 from a half NU unit on rb, so the loop holds gb = VGS(R) + VGS(dd) at about the former current densities, and B's overdrive is still one nfet VGS with no pfet threshold in it. gb stays about 1.17 V at ss_cold because B needs it there; the feed's margin is now 103 mV (schematic). Three things came with it. A 20 nA current drawn from gb overshot by 30 to 43% in its step response (tt, ss_cold, ff_hot, schematic): R's 2 pF gate at rb and gb's 1 pF of segment gates made two poles close together. A 1 pF gate capacitor on gb (W=12 L=10) makes gb the dominant pole, and the step then overshoots by at most 1% (same three corners). The follower's drain on VDD moves gb by about -5 mV/V, so each breakpoint now moves 0.4 to 0.6 C from 1.7 to 1.95 V (under 0.1 C before). And the drawn follower's fingers set its VGS: W=34 in eight 4.25 um fingers put both breakpoints about 0.7 C earlier than before on the extracted reference and drift at tt rose from 16.9 to 17.9 ppm/C (`signoff run`, extracted); W=32 in eight 4 um fingers, the former diode's finger width, gives 17.1 ppm/C at tt and 22.8 at ff_hot, with the breakpoints at -0.6 to 2.9 C (cold) and 94.1 to 99.6 C (hot) over the five corners and both supplies, against -0.2 to 2.9 and 94.1 to 99.1 before (`drift` and `curv`, extracted). The reference draws 0.83 I0 instead of 1.

**Exact copies tilted the first-order curve.** With every copy at exactly I0 (6% less than before) VDS34 fell and the CCEN-low curve ran 823.0 mV at -40 C and 817.9 mV at 125 C, with 2.6 mV of fall between the breaks; drift at tt was 29 ppm/C. Fix: M34 at W=2.55 (was 2.8) levels the ends (833.8 and 834.2 mV), and a two-piece fit to the levelled curve set the gains: g_c = 13/36 (was 19/36), g_h = 50/24 (was 1) with the hot break at I_C = I0/6 (3.6 J copies). Drift at tt fell to 18.7 ppm/C and is 18.0 to 20.5 ppm/C at all five corners (`drift`). A later hot break with more gain reads 15.7 ppm/C at tt but puts the hot break at 100.8 C at fs, 0.2 C inside its window, so it was not taken.

**The start-up fault produced an error, not a failing figure.** With the VBPC kick removed the alive check voided every run of the `startup` bench, so sign-off counted the planted fault as a crash and not as a catch. Fix: the settling measure takes a window for a valid final value, and a final VREF outside 0.7 to 0.95 V reads as not settled within the record.

**The faster generator made the first-order bowl shallower, and the correction then over-corrected.** With M4 stacked on MR's drain, I0 runs 1.9% lower at -40 C and 0.8% lower at 125 C relative to 27 C than before, which raises the middle of the CCEN-low curve against its ends: the bowl is 6.5 mV deep instead of 9.5 (tt, extracted), the corrected curve ended 1.3 mV below its middle at -40 C, and drift at tt rose from 18.1 to 26.4 ppm/C (`drift`, extracted). A fit of the cold and hot correction gains to the measured CCEN-low and CCEN-high curves put the best cold gain at about 0.6 of its former value with the hot gain unchanged. Fix: the cold output xoc1 at W=7.8 (three 2.6 um fingers, g_c = 7.8/36, was 13/36), tuned on the extracted reference; drift is 15.4 to 22.6 ppm/C at the five corners and both supplies. The hot breakpoint stays at 94.1 to 99.1 C over the five corners and both supplies (`curv`, extracted). The cold one, as the `curv` bench reads it (where the output current crosses 2% of I0), moved from 5.4 to 8.4 C to -0.2 to 2.9 C, because the smaller output crosses that level further from the comparator's own break; the comparator itself is unchanged, and the row's window (-3 to 12 C) still holds.

## Layout (`layout/`)

**The kit's MIM generator stops at 30 um.** The schematic's C_F of four 35.2 um squares could not be drawn. Fix: six 29 um squares (10.2 pF), drawn as two generated columns of two and two single squares; the bias decouplers became 30 x 16 um (0.98 pF, within 1% of the 22 um squares) so that four fit in the 18.7 um left above the CTAT stage.

**Latch-up spacing (LU.2, LU.3) failed in a 30 um tall PMOS row** with taps only above and below it. Fix: the I0 unit is three 20 um fingers (W = 60 in all), so no diffusion lies more than about 11 um from a tap strip, and every PMOS row has a tap strip on each side.

**Track and pad notches on metal3.** Via pads 0.5 um wide on tracks 0.4 um wide left notches 0.15 um wide between neighbouring pads of one net. Fix: tracks as wide as the pads (0.5 um, 0.9 um pitch).

**Tracks that belong to one net in two channels were left unjoined**, and LVS found the CTAT stage's P1 and P2 split in two. Fix: the drawing script refuses to finish while a net has tracks in several channels and no metal4 spine.

**A channel shared by two rows shorted two nets on metal2.** When the upper row's dummy drains ran down to a VSS track below the lower row's gate track, the two metal2 drops crossed (PTAT stage, VG and VSS). Fix: in a shared channel the lower row's gate tracks are listed first and the upper row's source and drain tracks after them; the script checks every pair of metal2 drops of different nets against the spacing rule.

**Same-net metal2 pads 0.09 um apart** in the generator's M array (units 0.3 um apart). Fix: a metal2 bridge joins the two pads.

**A port stub ended 0.14 um short of a via pad on its spine**, and Magic found a metal4 notch at the start-up's ports. Fix: every stub at the top overlaps its block's spine by 2 um.

**Labels on a via were moved to the via layer.** A top-level label drawn on a track where a spine's via sits became a via3 label. Fix: each top port and bias line gets a short metal3 end left of the spines, and its label is drawn there.

**Rebuilding the top alone broke every flipped block in DRC and LVS** (823 poly-contact spacing errors, an LVS count mismatch), while a clean build passed. The top's session wrote back every cell it had read (`writeall force`), and the next top build read those copies. Fix: only a block's session writes its generated devices; the top writes its own GDS and nothing else.

## Extracted reference

**The drawn generator bends the first-order curve's hot end.** On the extracted reference, with the correction off, VREF at 125 C (tt) was 3.1 mV below the schematic's (830.8 against 833.8 mV) while the two agreed within 0.1 mV from -40 to 80 C, so the hot correction, tuned on the schematic, overshot: drift 23.9 ppm/C at tt and 31.0 at ff_hot, hot breakpoint 101.4 C at fs, 1.7 V (window 86 to 101 C). The node is VG: swapping one extracted block at a time into the schematic moved VG at 125 C by -6.9 mV for the generator and +3.9 mV for the CTAT stage, and by nothing for the PTAT stage and the start-up. The cause is not wiring (capacitance only, no DC effect) but the drawn fingers: the kit's models are binned by finger width, and the drawn units (I0 unit as three 20 um fingers, M1 and M2 as two 24 um fingers, the cascodes as 4 um fingers in the correction block) are not the single wide devices of the schematic. Fix, tuned on the extracted reference: the hot output xoh1 is three 12 um fingers, as wide as its diode's fingers (g_h = 36/24, was 50/24 in 10 um fingers), and the fourth hot J copy is 2.5 um wide (was 2.4), which puts the hot break back at 95.0 to 99.8 C. Drift on the extracted reference is 18.1 ppm/C at tt and at most 23.6 over the corners (`signoff sim signoff/bunting_vref.toml drift`, extracted).

**The block benches' I0 copy read 2.8% low on the drawn generator** (0.912 against 0.939 uA at tt): it was one 60 um device while the drawn reference is three 20 um fingers, which the models bin differently. The schematic's decouplers had also stayed 22 um squares after the drawing made them 30 x 16 um (LVS passed both, within 1% in area). Fix: the copy in `benches/bias.inc` is three 20 um fingers, and the schematic and the block benches carry the drawn 30 x 16 um decouplers.

**The extracted bias lines carry 0.3 to 0.65 pF of wiring** (VBP 650 fF, mostly to VDD over the PMOS rows; VBPC 369, VBNC 318, VBN 281 fF), against the 20 fF estimated for the schematic. This is about 1% of VBP's 50 pF of gate, so it does not by itself explain why `restart_vbp_dead` went from 38.4 us (schematic) to 41.9 us at ff_hot, 125 C; the generator's slow mode, which sets the other two restart misses, also moves with the drawn fingers. The row is open with its extracted figure.

**PSRR at 10 kHz fell from 56.3 dB (schematic) to 48.8 dB (extracted, ss_cold)**, and the 10 MHz square wave's ripple rose from 0.12 to 0.47 mV, both still inside their limits. VREF itself couples only 4.5 fF to VDD, and an earlier reading of that figure put the loss in the drawn devices. That reading was wrong: the loss is in the wiring of the bias lines. Taking one wiring capacitance, the 65 fF from VBP to VSS, out of the extracted netlist raises PSRR at 10 kHz from 48.8 to 53.9 dB (`psrr`, ss_cold): VBP is meant to follow VDD (its decoupler goes to VDD), and a capacitance to VSS makes the loop's PMOS units see part of the supply ripple as gate drive. Fix, for the next drawing of the generator: a VDD-tied shield (n-well or metal2 on VDD) under VBP's tracks and spine, and a project row of at least 50 dB at every corner, extracted (`psrr_budget`).

**Restart from VBP dead lands from above.** With VBP forced to VDD at constant supply, the kick releases about 0.7 us after VBP passes its running value: the comparator node charges to about 1.2 V while the kick is armed and falls on about 45 fF. By then the kick has pulled VBP 180 mV below its running value, node a (M1's gate with the M1/M2 array, about 40 pF) starts near 0 V and must be recharged, and the copies run at about 2.5 I0 while MR's gate overshoots to 1.2 V (0.94 V running); the recovery then follows the generator's slow mode, which has three slow nodes (VBP, node a, MR's gate, about 2 to 2.5 us each against a loop gain near 0.5). Three attempts (`restart`, ff_hot): a larger comparison mirror cured the lag but lost the brown-out re-arm at fs, 27 C; a 2 x 2 um comparator MIM (drawn; a first stub left its top plate floating, which LVS caught) read 40.06 us extracted at 125 C and slowed restart_vbnc_dead to 44.4 us; adding a weaker kick (L 4.5) read 34.8 us on the schematic but could not be drawn in the start-up's channel without re-planning it (the script's metal2 check refused it). None kept; the row is open with 42.0 us (extracted).

**The third attempt at sigma(I0) traded it for the restart.** The kit's mismatch is a threshold shift scaled by 1/sqrt(WL), and the mirror reference's offset enters the copy ratio, the A/B ratio and M4's current at once (5.35% of I0 per mV, against 1.52 for the copy itself, from 1 mV in series with each gate of an `igen` deck, schematic). A PMOS unit made of two W=10 L=20 devices in series halves a copy's error at the same gate area over gm, but needs about 0.17 V more drain-source voltage than VBPC leaves: at tt it ran in triode and let the cascodes' mismatch through (1.22%), and `headroom` read -327 mV at ss_cold. Doubling the generator core (two units each in branches A and B, 32 M2 units) brought sigma to 0.98% (30 samples, tt, schematic) and even met restart_vbnc_dead and restart_latched at ss_cold and ff_hot, but the kick then released with MR's gate low and the dead-VBP and dead-VBPC restarts at ss_cold took 42 to 63 us; keeping MR's gate area did not cure it. Not kept: the row stays open with 1.26% (extracted).

**An n-well or a plate under a metal3 track removes only about half of its capacitance to the substrate.** Magic spreads fringe capacitance over an 8 um halo, so on a 98 um test strip a track over bare substrate has 8.7 fF to it, over an n-well 3.2 fF, over a 10 um metal2 plate 3.6 fF, between two VDD guard tracks 1.15 fF, and between guards over a plate 0.04 fF. Fix: VBP's tracks run between VDD guard tracks over a VDD plate in the generator, the CTAT stage, the correction block, the start-up and the top's channels, and the generator, the CTAT stage and the start-up order their port spines VSS, VDD, VBP, so VBP's spine no longer runs beside VSS's there (that alone took the start-up's share from 8.4 to 2.3 fF). VBP's wiring capacitance to VSS fell from 65.5 to 22.8 fF, and PSRR at 10 kHz rose by 3.5 to 6.6 dB at the five corners (`psrr`, extracted). About 0.85 fF a PMOS gate of each I0 unit stays, extracted even in a wide VDD well; the eleven units make about 9 fF of what is left.

**A hierarchical extraction misplaced the capacitance.** Extracting the blocks one by one put about 3 fF per I0 unit's gate on the substrate, and flattening the units into their blocks cured that there but changed nothing in sign-off, which extracts the flattened GDS (24.79 fF both ways). Fix: look for wiring capacitance in a flat extraction, as sign-off makes it, with the top's via3s cut so that each block's VBP is a node of its own.

**Narrowing the cold output's fingers broke metal2 spacing in the correction block.** With xoc1 at 2.6 um fingers it became lower than its diodes, and the channel above the row was placed from xoc1's top, so drops of the diodes ran into the channel's tracks (66 Magic and 22 KLayout errors). Fix: the channel is placed from the tallest device of the row.

## The model

**A least-squares quadratic left 1.6 mV at 125 C.** The first-order curve (CCEN low) bends more than a quadratic at its hot end, so the model fitted by least squares missed the extracted transistors by 1.62 mV at 125 C, tt. Fix: the minimax quadratic (Lawson's iteration), 0.89 mV at tt and at most 0.91 mV over the corners (`model`, extracted). The supply current's quadratic missed the leakage rise at 125 C by 0.128 uA the same way; minimax brought it to 0.065 uA.

**A first-order envelope of the supply gain put its pole at 18 Hz.** The transistors' supply gain rises from -69 dB to a peak of -34 dB near 300 kHz and falls again to -53 dB at 10 MHz; a first-order curve is monotonic between its DC and high-frequency gains, so one that never lies below the transistors' had to rise from the first decade, and its rejection at 10 kHz read 15 dB worse than the transistors'. Fix: A0 at 10 Hz, AINF at the peak, and the pole set so that the gain at 10 kHz, where the specification sets the rejection, is the transistors'. Cost: the model over-states the ripple above the peak (18 to 19 dB at 10 MHz) and under-states it by up to 2.3 dB near 3 kHz; both are printed.

**A DC supply sweep from 0 V took ten minutes.** Every point of every DC sweep of the extracted reference falls back from Newton to gmin stepping (the `drift` bench's sweeps do too), and a sweep up from 0 V through the start-up region took over ten minutes at one corner. Fix: the `model` bench sweeps the supply down from above the range, and a short Newton try (`itl2=10`) before the gmin fallback halves the time of its DC points; the whole `model` run takes about 4.5 minutes a corner.

**The fit stopped at ff_hot**: the supply sweep started at the corner's own 1.95 V, which the 1 ohm feed lowers by 15 uV, and the fit refuses a sweep that does not span the corner supply. Fix: the sweep starts at 2.0 V.

## Benches and kit traps

**A false CCEN-off current in the toggle transient.** Trapezoidal integration rang on the clamped gate node against the ideal VREF and PA sources. Fix: `method=gear` in that bench.

**The toggle error read the rounding of its own DC values.** `curv_toggle` carried its DC currents from one analysis to the next as `$&` strings, which ngspice prints to 6 digits, so 193.456 nA held up to 0.0005 nA of rounding and the figure read 0.00025 nA at tt. Fix: the bench gathers every reading into one plot by plot-qualified names (`{$plot}.vector`) at full precision; the figure reads 1.4e-6 nA at tt.

**Parameter names clash with the kit.** A deck `.param ln` or `wn` collides with names inside the model files (error "Undefined parameter swx_nrds"). Fix: longer names.

**ngspice control language.** `lt` and `gt` are comparison operators, so a vector named `lt` breaks an expression, and `>` redirects output. A `source` of a measure script starts a new circuit, so every analysis of a deck runs before its first measure script. `compose v values 0.3 -0.9` reads one value, -0.6: a negative value goes in parentheses.

**The ripple bench measured before the slow mode had settled, and a settled record at its old step was too long.** The square wave shifts VREF's mean, which then settles with the generator's slow mode; the 4 to 6 us window read the drift too (0.417 mV at ss_cold, extracted, against 0.392 mV at 58 to 60 us). A 60 us record at a 0.2 ns step cap took 10.5 minutes a run. Fix: the bench reads 38 to 40 us after the wave starts, with a 1 ns step cap (the 1 ns edges are breakpoints of the source, so they are still resolved); on the same 4 to 6 us window the 1 ns cap reads 0.399 mV against 0.417 mV at 0.2 ns, 4% lower, against a limit of 8 mV. The worst figure is now 0.42 mV (ff_hot).

**A parameter used only inside other parameters cannot be altered.** The wake bench first wrote its supply's corner times as `.param ta={...}` built from `ramp` and `tr`, and `alterparam ramp = 1` answered "parameter 'ramp' not found": ngspice folds a parameter that no device line names into the ones built from it. Fix: the PWL source writes every corner time as an expression of the base parameters itself (`benches/wake_supply.inc`).

**`make model` refused every fresh fit once the circuit changed.** The rule copied a fitted file only when `signoff sim` exited 0, but the same bench also holds the committed files to the transistors (`model_params_current`), and that row must miss while those files are the ones being replaced. Fix: a fit counts once the bench has printed its figures and written the file; a fit that printed nothing still fails the rule.
