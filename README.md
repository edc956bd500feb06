# BUNTING-VREF

BUNTING-VREF is a resistorless, curvature-compensated voltage reference for the 1.8 V domain of a 2.4 GHz transceiver on SKY130. It gives about 823 mV from a 1.7 to 1.95 V supply over -40 to 125 C, untrimmed, and feeds the synthesizer's charge-pump bias and the receive ADC's reference input on a rail shared with switching logic. It uses only `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`: a triode MOS takes the place of every resistor, and a piecewise-linear correction bends both ends of the temperature curve.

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

VREF = VTH(M33) + VOV(M33) + VDS(M34) + dVGS(MA, MB) + Vcorr(T). The unit current I0 (about 1 uA) follows mu T^2, so every overdrive and every triode drop biased from it is proportional to T and cancels the threshold's slope. Vcorr is zero between two breakpoints (near -10 C and 95 C at typical) and pulls the cold and hot ends of the first-order bowl down. The technique follows "A Resistorless Voltage Reference with High-order Temperature Curvature Compensation in 55 nm CMOS Process" (sections 2 to 3.2) and the piecewise-linear correction of "A new curvature-corrected CMOS bandgap voltage reference" (section 2).

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.7 to 1.95 V |
| VSS | ground | also every NMOS body |
| VREF | output | reference, 10 pF on-chip MIM filter, drives a gate load (1 pF in the benches), no DC load |
| CCEN | input | CMOS level; high turns the curvature correction on (tie to VDD), low only to measure the first-order curve |

## Results

RESULTS-TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice, the SKY130 kit under `$PDK_ROOT` and GNU make. `signoff` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where the specification asks for it, and holds each figure to the locked limits in `signoff/bunting_vref.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Commands

Run the reference at typical (prints VREF, its drift over temperature and the supply current):

    make

Run what CI runs (the short tests of the bench measurement scripts, then the whole `signoff run`, then the open items):

    make test

`make plots` redraws the drift curve in `docs/` (it installs matplotlib into a local environment).

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the top level `bunting_vref` |
| `benches/` | plain ngspice decks, one a figure, and `benches/measure/` with the measure scripts they share |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | short tests of the measure scripts, with their inputs in `tests/cases/` |
| `docs/` | error budget, design review, design notes |
