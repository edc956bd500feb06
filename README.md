# BUNTING-VREF

BUNTING-VREF is a resistorless, curvature-compensated voltage reference for the 1.8 V domain of a 2.4 GHz transceiver on SKY130. It gives about 827 mV from a 1.7 to 1.95 V supply over -40 to 125 C, untrimmed, and feeds the synthesizer's charge-pump bias and the receive ADC's reference input on a rail shared with switching logic. It uses only `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`: a triode MOS takes the place of every resistor, and a piecewise-linear correction bends both ends of the temperature curve.

The user guide, with every figure's source and run, the curves at each corner and the model's use, is the datasheet, [`doc/datasheet.md`](doc/datasheet.md). The real-number SystemVerilog model for chip simulations is [`model/bunting_vref.sv`](model/bunting_vref.sv), with one parameter file a corner in `model/params/`, fitted to the extracted transistors by `make model`.

## Block diagram

```
            +-------------+  kick   +--------------------------+
  VDD ----->| vref_startup|-------->| vref_igen                |
            +-------------+  sense  | self-biased PTAT I0,     |
                    ^---------------| triode MR, cascoded      |
                                    +--------------------------+
                                       | VBP VBPC VBN VBNC (I0 copies)
          +----------------------------+----------------------------+
          v                            v                            v
   +-------------+   VG    +-----------------------+  I_cold  +-------------+
   | vref_ctat   |-------->| vref_ptat             |<---------| vref_curv   |
   | VTH + VOV   |         | MA/MB pair, dVGS PTAT |  I_hot   | CTAT shunt  |
   | + VDS(M34)  |         | mirror load M39/M40   |<---------| vs I0 copies|
   +-------------+         +-----------------------+          +-------------+
                                      | VREF                        ^ CCEN
                                      +--- C_F 10 pF MIM --- VSS
```

VREF = VTH(M33) + VOV(M33) + VDS(M34) + dVGS(MA, MB) + Vcorr(T). The unit current I0 (about 1 uA) follows mu T^2, so every overdrive and every triode drop biased from it is proportional to T and cancels the threshold's slope. Vcorr is zero between two breakpoints (where each correction current reaches 2% of I0: near 1 C and 96 C at typical, within 3.5 C and 5.5 C over the five corners, skew corners included) and pulls the cold and hot ends of the first-order bowl down. The technique follows "A Resistorless Voltage Reference with High-order Temperature Curvature Compensation in 55 nm CMOS Process" (sections 2 to 3.2) and the piecewise-linear correction of "A new curvature-corrected CMOS bandgap voltage reference" (section 2).

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.7 to 1.95 V |
| VSS | ground | also every NMOS body |
| VREF | output | reference, 10 pF on-chip MIM filter, drives a gate load (1 pF in the benches), no DC load |
| CCEN | input | CMOS level; high turns the curvature correction on (tie to VDD), low only to measure the first-order curve |

## Results

The figures below are from `signoff run signoff/bunting_vref.toml` (the run that CI makes) at the commit that carries this table, on the netlist extracted from the drawn layout (Magic, capacitance only) for every whole-reference row. Block rows (unit current, breakpoints, shunt slopes, CCEN) come from the same run on each block's extracted netlist. Worst means the worst value over the five corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C), ff_hot (ff, 1.95 V, 125 C), sf and fs (1.8 V, 27 C) and the supplies and temperatures that each row names.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| drift, -40 to 125 C, 1.8 V, typical (box method) | at most 60 | 17.1 | ppm/C | tt | met, extracted |
| drift at each corner, 1.7 and 1.95 V | at most 150 | 22.8 | ppm/C | ff_hot, 1.95 V | met, extracted |
| PSRR at 10 kHz | at least 30 | 58.1 | dB | ss_cold | met, extracted |
| 100 mV, 10 MHz supply square wave, VREF peak-to-peak | at most 8 | 0.40 | mV | ff_hot | met, extracted |
| VREF sigma, 30 fixed-seed mismatch samples, typical | at most 8 | 1.27 | mV | tt | met, extracted |
| start-up, 10 us ramp, settled within 1% | at most 40 | 21.9 | us | sf, 125 C | met, extracted |
| supply current, typical, 27 C | at most 16 | 13.6 | uA | tt | met, extracted |
| VREF, typical | 740 to 900 | 827.1 | mV | tt | met, extracted |
| VREF at every corner, -40 / 27 / 125 C, 1.7 / 1.95 V | 700 to 950 | 799.8 to 856.5 | mV | | met, extracted |
| overshoot after a load-current step | at most 20 | 0 | % | every corner, -40 and 125 C | met, extracted |
| model against extracted transistors, over the temperature sweep | at most 3 | 0.39 | mV | ff_hot (0.38 to 0.39 at every corner) | met, model against extracted |
| model bench failures / checks | 0 / at least 40 | 0 / 109 | count | tt | met, model |
| drift, typical (stretch) | at most 40 | 17.1 | ppm/C | tt | met, extracted |
| line regulation, 1.7 to 1.95 V (stretch) | at most 5 | 0.51 | mV/V | ss_cold | met, extracted |

The drawn reference also passes `signoff run signoff/bunting_vref_layout.toml`: Magic DRC with the kit's full rules and KLayout DRC with no error, netgen LVS matched for the top and each block, extraction, the row `drawn_vref` (VREF 700 to 950 mV at -40, 27 and 125 C and 1.7 and 1.95 V at tt, ss_cold and ff_hot, extracted) and the planted layout fault (a PTAT pair unit's drain on the wrong net, caught by LVS). Its only open row is the project's area budget (`area_budget`, below), so its last line is SIGNOFF OPEN.

The reference's run also plants three circuit faults in copies of the schematic and the drawn blocks, and each is caught: the start-up kick acting on VBP alone (`startup`, 80 us: never settles), the cold correction's sign swapped (`drift_typ`, 78.3 ppm/C) and the hot correction's sign swapped (`model_drift_typ`, the model fitted to the faulty transistors reads 95.2 ppm/C at tt).

The project's own rows, from the same run:

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| wake: settled within 1% after ramps from 0 of 1, 10 and 100 us and dips to 1.0 / 0.6 V for 20 us and to 0 V for 5 us, from the supply's arrival | at most 20 | 18.9 | us | ss_cold, -40 C (100 us ramp) | met, extracted |
| wake: VREF's peak above its settled value in the same cases | at most 5 | 70.2 | % | ff_hot, 27 C | open |
| generator return ratio (self-bias loop, DC) | at most 0.5 | 0.38 | ratio | ss_cold | met, extracted |
| restart from VBP, VBN or VBNC dead | at most 20 | 17.6 | us | sf, 125 C (VBP) | met, extracted |
| restart from VBPC, or VBPC and VBN, dead | at most 20 | 16.2 | us | ss_cold, 27 C | met, extracted |
| restart from the former second stable state | at most 20 | 20.1 | us | ss_cold, 125 C | open |
| start-up kick at the operating point, 100 fixed-seed mismatch samples | at most 0.1 | 1.2e-08 | V | fs, 1.95 V, -40 C | met, extracted |
| start-up release margin (extra current into the comparison node that would arm the kick), -40 / 27 / 125 C, 1.7 / 1.95 V | at least 8 | 8.8 | nA | fs, 1.95 V, -40 C | met, extracted |
| restart after a 1.0 V, 20 us brown-out, from the supply's return | at most 40 | 13.0 | us | sf, 125 C | met, extracted |
| VREF sigma, 30 samples, the error budget's share | at most 4 | 1.27 | mV | tt | met, extracted |
| PSRR at 10 kHz, the error budget's target | at least 50 | 58.1 | dB | ss_cold | met, extracted |
| core supply current, typical, 27 C | at most 9.5 | 13.6 | uA | tt | open |
| drift with CCEN high at the skew corners | at most 60 | 17.7 | ppm/C | sf | met, extracted |
| drift with CCEN high over drift with CCEN low | at most 1 | 0.45 | ratio | ff_hot | met, extracted |
| unit current, typical | 0.7 to 1.3 | 0.95 | uA | tt | met, extracted |
| unit current sigma at a copy, 30 samples | at most 1 | 0.85 | % of I0 | tt | met, extracted |
| breakpoints (cold / hot, as the `curv` bench reads them), both supplies | -3 to 12 / 86 to 101 | -0.6 to 2.9 / 94.1 to 99.6 | C | | met, extracted |
| worst saturation margin at 1.65 V | at least 50 | 76.7 | mV | ss_cold | open (tool), met on the schematic |
| area of the drawn reference | at most 50,000 | 86,529 | um^2 | layout run | open |

With the correction off (CCEN low) the same sweep gives 48.0 ppm/C at tt, so the piecewise-linear correction removes about two thirds of the drift, and it does so at every corner (ratio at most 0.45). The saturation margin reads each device's VDSAT by name, which only the schematic keeps, so `make headroom-schematic` checks it on the schematic and the extracted row stays open with a reason that starts with `tool:`. The rest of the project's rows (unit current law, ratio slopes, CCEN leakage and toggle, start-up kick) and the review that each covers are in `doc/design_review.rst`; the open items, with their figures and attempts, are in `signoff/pending`, which CI prints. The error budget, with the 300-sample mismatch record (`make mismatch`, extracted: sigma 1.47 mV, drift 95th percentile 25.3 ppm/C over 100 samples), is in `doc/error-budget.md`; the crossings of the specification's ranges (`make crossings`, schematic) are in `doc/crossings.md`.

Output noise from `.noise` is 229 nV/sqrt(Hz) at 10 kHz at tt (293 at ff_hot, 125 C) and 75.1 uV from 10 Hz to 1 MHz at tt (102 at ff_hot) (rows `noise_10k` and `noise_integrated` of the same run, extracted); 0.1 to 10 Hz is not simulated. The model's own rows, from the same run: the model's drift is 16.5 ppm/C at tt (`model_drift_typ`, at most 60; the transistors' 17.1), the committed parameter files agree with the transistors within 0.39 mV at every corner (`model_params_current`), and its supply current within 0.040 uA (`model_current`). The datasheet gives every row with its min, typ and max, the model's parameters at each corner and how its supply rejection was fitted.

![VREF against temperature at each corner, correction off and on](doc/vref_temp.png)

The curves are drawn by `make plots` from the `drift` bench at each corner (extracted); the datasheet has the supply rejection, start-up and noise curves too.

## Layout

The reference is drawn in Magic from the kit's device generators by one Tcl script a block and one for the top (`layout/`), with the wiring written out in each script: every row takes its gates up and its sources and drains down on metal2 to metal3 tracks, and metal4 spines join the tracks and carry each block's ports to the channels of the top. The generator and the CTAT stage sit below the channels, the correction block, the PTAT stage and the start-up above them, flipped. Each block has a substrate ring on VSS, and each PMOS row a well with taps on VDD (the correction block's pfet diodes have their own well on their source). VREF runs between VSS tracks, away from VDD and the start-up. C_F (six 29 um MIM squares, 10.2 pF) and the four bias decouplers sit in the room left beside and above the blocks.

| matched set | as drawn |
|---|---|
| PTAT pair MA (2 units), MB (1) | MA MB MA in one row, every source on the left, dummies at both ends |
| generator M1, M2 (16 units) | one row of 17 equal units with M1 at the centre, dummies at both ends |
| triode MR (1 unit), diode M4 (2 in series, on MR's drain) | M4 MR M4, all one unit size, dummies at both ends |
| CTAT M33 and M34 halves | M34 M33 M33 M34, every half with its source on the left, dummies at both ends; the two I0 copies in a row above |
| mirror units and cascodes | each block's I0 units in one row of equal three-finger units with dummies, the cascodes in a row of their own |
| curvature J diode and copies | one row: cold and hot copies alternating on both sides of the three J units, dummies at both ends; the cascodes above in the same order |

The area is 86,529 um^2 (496 x 174.5 um, `bunting_vref.area_um2` in the layout run) against the project's budget of 50,000 um^2 (open) and the plan's 0.025 mm^2. The devices alone take about 0.028 mm^2 (about 20,000 um^2 of gate, most of it the eleven 900 um^2 I0 unit sites, one of them a one-finger third of a unit beside a two-finger dummy, and the generator's 4,900 um^2 M array, and 7,000 um^2 of MIM), so neither figure can be met with these sizes; the blocks are 2.1 to 7.1 times their gate area. VBP's tracks run between VDD guard tracks over a VDD plate in the generator, the CTAT stage, the correction block, the start-up and the top's channels, and the generator, the CTAT stage and the start-up order their port spines VSS, VDD, VBP, which keeps VBP's wiring capacitance to VSS at 23 fF (65 fF before), worth 3.5 to 6.6 dB of supply rejection at 10 kHz.

![Layout of the reference](doc/layout.png)

## Tools

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice, Magic, netgen, KLayout and Icarus Verilog (`iverilog`, `vvp`), the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 (standard library only; `make plots` adds matplotlib in a local environment). `signoff` runs every bench at the typical, slow-cold and fast-hot corners and at the two skew corners sf and fs, with fixed-seed mismatch where the specification asks for it, and holds each figure to the locked limits in `signoff/bunting_vref.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Commands

Draw the layout, then run the reference at typical on the extracted netlist (prints VREF, its drift over temperature, the supply current and the wake after supply ramps and dips):

    make

Draw the layout (every block, then the top, into `build/layout/`):

    make layout

Run what CI runs (the short tests of the bench measurement scripts, of the record, fit and datasheet scripts and of the model's bench, the check that no branch of any block stacks two diode-connected devices (`make diode-stack`), the layout, the whole `signoff run` of the layout configuration and of the reference, each followed by the time that each of its benches took, the check that the datasheet's tables are those of the run, the schematic headroom check, then the open items):

    make test

Longer runs, outside CI, whose results are committed: `make mismatch` (300 samples of `vref` and 100 of `drift` at tt on the extracted reference, into `doc/error-budget.md`), `make crossings` (each block's shortest bench at the crossings of the specification's ranges, into `doc/crossings.md`) `make wake` (the wake benches at the five corners on the extracted reference, with a 1 ms ramp and a slow sag that CI does not run, into `doc/wake.md`; recorded before the start-up's comparison got its 36-unit pull-up and L = 8 mirror, and not run again since) and `make startup-mismatch` (the start-up from a 10 us ramp held for 400 us in the first five fixed-seed mismatch samples at fs, 1.95 V, -40 C, where the kick's release margin is thinnest, into `doc/startup-mismatch.md`).

Fit the model at each corner on the extracted reference and write its parameter files into `model/params/` (about 5 minutes; commit the files):

    make model

Redraw the datasheet's curves in `doc/` at each corner (VREF against temperature, supply rejection, start-up, noise, and the layout picture; it installs matplotlib into a local environment and renders the GDS with KLayout's Python module, `$PYTHON_EXE`; about 10 minutes):

    make plots

Run the model's self-checking Icarus bench alone with `make -s model-tb`, and write the datasheet's tables from the last `make signoff` with `make datasheet`.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the top level `bunting_vref` |
| `layout/` | one Magic Tcl script a block and one for the top, with the drawing helpers they share (`lib.tcl`) |
| `benches/` | plain ngspice decks, one a figure, and `benches/measure/` with the measure scripts they share |
| `signoff/` | the configurations of the reference and of its layout, the locked limits and the list of open items |
| `tests/` | short tests of the measure scripts (inputs in `tests/cases/`), of the record, fit and datasheet scripts (`tests/py/`), of the model's bench (`tests/model_tb.sh`, planted cases in `tests/cases/model_tb_*`), and the planted faults (`tests/faults/`) |
| `model/` | the real-number model, its parameter files (generated by `make model`), its self-checking bench and the sweep the fit runs (`model/tb/`) |
| `doc/` | datasheet and its curves, error budget and mismatch record, design review, design notes, crossings |
| `scripts/` | the model's fit and bench (`model_fit.py`, `model_bench.py`), the check for stacked diode-connected devices (`diode_stack.py`), the datasheet's table generator, the plot scripts, the record scripts behind `make mismatch`, `make crossings` and `make wake`, the bench time report (`bench_times.py`), and the layout picture's renderer |
