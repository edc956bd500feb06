# BUNTING-VREF

BUNTING-VREF is a resistorless, curvature-compensated voltage reference for the 1.8 V domain of a 2.4 GHz transceiver on SKY130. It gives about 827 mV from a 1.7 to 1.95 V supply over -40 to 125 C, untrimmed, and feeds the synthesizer's charge-pump bias and the receive ADC's reference input on a rail shared with switching logic. It uses only `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`: a triode MOS takes the place of every resistor, and a piecewise-linear correction bends both ends of the temperature curve.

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

VREF = VTH(M33) + VOV(M33) + VDS(M34) + dVGS(MA, MB) + Vcorr(T). The unit current I0 (about 1 uA) follows mu T^2, so every overdrive and every triode drop biased from it is proportional to T and cancels the threshold's slope. Vcorr is zero between two breakpoints (near 7 C and 97 C at typical, moving under 3.1 C over the process corners, skew corners included) and pulls the cold and hot ends of the first-order bowl down. The technique follows "A Resistorless Voltage Reference with High-order Temperature Curvature Compensation in 55 nm CMOS Process" (sections 2 to 3.2) and the piecewise-linear correction of "A new curvature-corrected CMOS bandgap voltage reference" (section 2).

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.7 to 1.95 V |
| VSS | ground | also every NMOS body |
| VREF | output | reference, 10 pF on-chip MIM filter, drives a gate load (1 pF in the benches), no DC load |
| CCEN | input | CMOS level; high turns the curvature correction on (tie to VDD), low only to measure the first-order curve |

## Results

The figures below are from `signoff run signoff/bunting_vref.toml` (the run that CI makes) at the commit that carries this table, on the schematic with estimated wire loads: the core is not drawn yet, so no figure is from an extracted layout. Worst means the worst value over the five corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C), ff_hot (ff, 1.95 V, 125 C), sf and fs (1.8 V, 27 C) and the supplies and temperatures that each row names.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| drift, -40 to 125 C, 1.8 V, typical (box method) | at most 60 | 18.7 | ppm/C | tt | met, schematic |
| drift at each corner, 1.7 and 1.95 V | at most 150 | 20.5 | ppm/C | ff_hot, 1.95 V | met, schematic |
| PSRR at 10 kHz | at least 30 | 56.3 | dB | ss_cold | met, schematic |
| 100 mV, 10 MHz supply square wave, VREF peak-to-peak | at most 8 | 0.12 | mV | ss_cold | met, schematic |
| VREF sigma, 30 fixed-seed mismatch samples, typical | at most 8 | 1.72 | mV | tt | met, schematic |
| start-up, 10 us ramp, settled within 1% | at most 40 | 36.1 | us | sf, -40 C | met, schematic |
| supply current, typical, 27 C | at most 16 | 13.7 | uA | tt | met, schematic |
| VREF, typical | 740 to 900 | 826.7 | mV | tt | met, schematic |
| VREF at every corner, -40 / 27 / 125 C, 1.7 / 1.95 V | 700 to 950 | 798.5 to 855.5 | mV | | met, schematic |
| overshoot after a load-current step | at most 20 | 0 | % | every corner, -40 and 125 C | met, schematic |
| model against extracted transistors | at most 3 | | mV | | not built (open) |
| model bench failures / checks | 0 / at least 40 | | count | | not built (open) |
| drift, typical (stretch) | at most 40 | 18.7 | ppm/C | tt | met, schematic |
| line regulation, 1.7 to 1.95 V (stretch) | at most 5 | 0.45 | mV/V | ss_cold | met, schematic |

The project's own rows, from the same run:

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| drift with CCEN high at the skew corners | at most 60 | 19.4 | ppm/C | sf | met, schematic |
| drift with CCEN high over drift with CCEN low | at most 1 | 0.28 | ratio | ff_hot | met, schematic |
| restart after a 1.0 V, 20 us brown-out, from the supply's return | at most 40 | 37.3 | us | sf, 27 C | met, schematic |
| restart from VBP, VBPC, VBN, or VBPC and VBN dead | at most 40 | 38.4 | us | ff_hot, 125 C (VBP) | met, schematic |
| restart from VBNC dead | at most 40 | 41.9 | us | ff_hot, 125 C | open after three attempts |
| restart from the former second stable state | at most 40 | 46.6 | us | ss_cold, 125 C | open after three attempts |
| unit current sigma at a copy, 30 samples | at most 1 | 1.25 | % of I0 | tt | open after two attempts |
| breakpoints (cold / hot), both supplies | -3 to 12 / 86 to 101 | 5.4 to 7.9 / 96.5 to 99.6 | C | | met, schematic |
| worst saturation margin at 1.65 V | at least 50 | 72.4 | mV | ss_cold | met, schematic |

With the correction off (CCEN low) the same sweep gives 71.7 ppm/C at tt, so the piecewise-linear correction removes about three quarters of the drift, and it does so at every corner (ratio at most 0.28). The rest of the project's rows (unit current and its law, ratio slopes, CCEN leakage and toggle, start-up kick) and the review that each covers are in `doc/design_review.rst`; the open items, with their figures and attempts, are in `signoff/pending`, which CI prints. The error budget, with the 300-sample mismatch record (`make mismatch`), is in `doc/error-budget.md`; the crossings of the specification's ranges (`make crossings`) are in `doc/crossings.md`.

Output noise from `.noise` at tt is 271 nV/sqrt(Hz) at 10 kHz and 76 uV rms from 10 Hz to 1 MHz (`signoff sim signoff/bunting_vref.toml noise --corner tt`, schematic); 0.1 to 10 Hz is not simulated.

![VREF against temperature at tt, 1.8 V, correction off and on](doc/drift_tt.png)

The curve is drawn by `make plots` from `signoff sim signoff/bunting_vref.toml drift --corner tt` (schematic).

## Tools

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 (standard library only; `make plots` adds matplotlib in a local environment). `signoff` runs every bench at the typical, slow-cold and fast-hot corners and at the two skew corners sf and fs, with fixed-seed mismatch where the specification asks for it, and holds each figure to the locked limits in `signoff/bunting_vref.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Commands

Run the reference at typical (prints VREF, its drift over temperature and the supply current):

    make

Run what CI runs (the short tests of the bench measurement scripts and of the record scripts, then the whole `signoff run`, then the open items):

    make test

Longer runs, outside CI, whose results are committed: `make mismatch` (300 samples of `vref` and 100 of `drift` at tt, into `doc/error-budget.md`) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges, into `doc/crossings.md`).

`make plots` redraws the drift curve in `doc/` (it installs matplotlib into a local environment).

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the top level `bunting_vref` |
| `benches/` | plain ngspice decks, one a figure, and `benches/measure/` with the measure scripts they share |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | short tests of the measure scripts (inputs in `tests/cases/`), of the record scripts (`tests/py/`), and the planted faults (`tests/faults/`) |
| `doc/` | error budget and mismatch record, design review, design notes, crossings |
| `scripts/` | the record scripts behind `make mismatch`, `make crossings` and `make plots` |
