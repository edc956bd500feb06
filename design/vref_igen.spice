* vref_igen: self-biased PTAT unit current with triode MOS, cascoded, bias lines
.subckt vref_igen VDD VSS VBP VBPC VBN VBNC

* mirror branch A: PMOS copy into diode M1
xpa1 a1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ PU unit, the one unit of every VBP copy: 900 um^2, sigma(I0) 0.86% with the generator alone
xpa2 a VBPC a1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PC unit: low VSG, keeps PU at VSD 0.15-0.25 V
xna2 a VBNC a2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NC unit: holds M1 drain at the NU drain voltage
xab a a a2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass diode across NC: with VBNC dead, a stays near M1's own VGS instead of VDD, so M2 does not surge when VBNC returns; off while running, and what it passes still ends in M1
xm1 a2 a VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ M1: W/L 8, weak inversion keeps VX near PTAT (flatness 2.9-3.4% over corners), 288 um^2 for 0.2 mV sigma

* diode branch B: M2 (K = 16 units) over triode MR
xpb1 b1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ mirror reference: the same PU unit as every copy, so each copy carries I0 exactly; diode taken through the cascode (wide swing)
xpb2 VBP VBPC b1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PC unit: diode taken at its drain
xnb2 VBP VBNC b2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NC unit: matches M2 drain to M1 drain
xm2_1 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ M2 units: same as M1, K = 16 sets VX near 3.5 UT
xm2_2 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_3 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_4 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_5 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_6 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_7 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_8 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_9 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_10 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_11 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_12 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_13 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_14 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_15 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2_16 b2 a x VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmr1 x g4 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=18.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ MR: one RU unit (W=7 L=18.5, the M4 unit, same bin), 130 um^2; carries I0 + M4's I0 + VBNC's I0/2

* gate of MR: saturated diode M4 stacked on x, on its own I0 copy (m = 1)
* MR's overdrive is n VX + VOV4, and only VOV4 follows I0; M4's current and VBNC's diode
* current enter x, so MR carries about 2.55 I0 and a rise of I0 is partly taken back from M2.
* Return ratio of the loop 0.29 to 0.38 over corners and -40 to 125 C (0.71 with M4 on VSS),
* slow mode 4.5 to 4.9 us in the whole reference (13 to 14 us before).
* I0 = beta_R VX (n VX / 2 + VOV4) / 2.55 with VX and VOV4 both PTAT: I0 / mu goes as T^2.
xp41 c1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ PU unit: M4 runs at I0 (m = 1)
xp42 g4 VBPC c1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PC unit
xm4_1 g4 g4 r41 VSS sky130_fd_pr__nfet_01v8 w=7 l=18.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ M4: two RU units in series, W/L half of MR's; the ratio sets the law (I0 at -40 / 125 C within 2% of the former M4 on VSS), L the value
xm4_2 r41 g4 x VSS sky130_fd_pr__nfet_01v8 w=7 l=18.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pre-bias MR's gate while the lines are dead
xpre VDD VBPC g4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower on VBPC: g4 rises to VBPC - VT with the ramp, so the kick finds the 3.3 pF of M4 and MR charged; VGS near -0.3 V once running (g4 = VX + VGS4), fA off

* VBN: NU diode through its cascode
xpn1 n1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ PU unit: VBN line at I0
xpn2 VBN VBPC n1 VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PC unit
xnn2 VBN VBNC n2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NC unit: NU drain as in every copy
xnbp VBN VBN n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass diode across NC: with VBNC dead, VBN stays near NU's own VGS; off while running
xnn1 n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ NU unit: the line's reference device

* VBNC: weak nfet diode on a half PMOS copy drawn through the PMOS cascode
xpc1 pc1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half PU: I0/2, 72 um^2 of gate on VBP
xpc2 VBNC VBPC pc1 VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half PC unit: VBNC dies with VBPC, so no NMOS cascode runs while the PMOS cascodes are dead
xnw VBNC VBNC x VSS sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode on x: VBNC = VX + VGS(NC) + 0.2 V at I0/2 (within 10 mV of the former diode on VSS), and its current joins M4's in MR

* VBPC: weak pfet diode pulled by a half NMOS copy
xpw VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode: VSG = VSG(PC) + 0.2 V at I0/2
xnpc VBPC VBNC np1 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half NC unit: no VBN copy holds VBPC while VBNC is dead
xnp np1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half NU: low VDSAT, VBPC is the tightest node
.ends
