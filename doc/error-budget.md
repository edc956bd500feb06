# Error budget

BUNTING-VREF has no trim, so every error below reaches the output. The specification allows a mismatch sigma of 8 mV at typical and a box-method drift of 60 ppm/C from -40 to 125 C at typical, which is an 8.1 mV span at 823 mV. The split below assigns those limits to the sources that can use them, with room left for the layout.

## Sensitivities

VREF moves with the unit current as dVREF/dln(I0) = VDS34 + (VOV33 + dVGS)/2, about 1.4 mV per 1% of I0 (schematic, tt, 27 C: a design-time bench of the CTAT and PTAT stages on an ideal bias stepped I0 by 1%; that bench is not kept in the repository). A threshold offset of the CTAT device or of the PTAT pair moves VREF one for one. A conductance error of the triode device M34 moves VDS34 by the same relative amount, and VDS34 is about 0.2 V at 27 C.

## Mismatch at typical, 1.8 V, 27 C

| source | allocation (sigma) | how it is held | share today (sigma, schematic) |
|---|---|---|---|
| unit current I0: M1/M2 offset over VX, MR, M4, generator mirror | 1% of I0, 1.4 mV | K = 16, M1 216 um^2, MR 432 um^2, M4 840 um^2, 1600 um^2 mirror devices | 1.09% of I0 for the unit copy (30 samples, row `unit_current_sigma`), so about 1.5 mV |
| CTAT device M33 threshold | 1.0 mV | 48 um^2 in two units | with M34 and the k_c copies: 1.36 mV (VG alone, 30 samples on an ideal bias) |
| triode device M34 | 1.5 mV | 112 um^2 in two units | in the line above |
| PTAT pair MA/MB threshold | 0.8 mV | 40 um^2 a unit, three units | 0.6 mV (the ideal-bias VREF sigma of 1.49 mV less the VG share, root-sum-square) |
| mirror ratios (k_c, L2, tail) | 2.0 mV | 144 um^2 PMOS and 72 um^2 NMOS units, separate instances | in the two lines above |
| all mismatch, root-sum-square | 3.5 mV target, 8 mV limit | | 1.73 mV measured at tt (30 samples, row `mismatch_sigma`); 1.65 mV over 200 samples |

A 30-sample sigma reads within about 26% of the true value, so the measured total and the sum of the measured shares (about 2.1 mV) are consistent. Both are well under the 8 mV limit. The shares of the CTAT and PTAT stages were measured once on an ideal bias during design and are not rerun in CI.

## Temperature and supply

| source | allocation | share today (schematic) |
|---|---|---|
| first-order slope left | 1.0 mV span | the uncorrected curve is symmetric within 1 mV (831.1 mV at -40 C, 831.9 mV at 125 C at tt) |
| curvature residue after correction | 2.5 mV span | 2.0 mV span at tt (14.8 ppm/C); over 30 mismatch samples the drift at tt reads 14.3 to 32.9 ppm/C, because the hot breakpoint moves with a sigma of 4.7 C |
| start-up kick leakage at 125 C | 0.2 mV | kick gate within 1.5 mV of its source at ff, 125 C, off current 0.07 nA, under 0.01 mV |
| supply ripple, 100 mV 10 MHz square wave | 2 mV pp | 0.17 mV pp worst, at ss_cold |
| line regulation, 1.7 to 1.95 V | 2 mV/V | 4.74 mV/V worst, at ss_cold, from the pair's output conductance (PA follows VDD) |

Figures are schematic. The drift, ripple, line and mismatch figures are from `signoff run signoff/bunting_vref.toml`; the drift over mismatch is from `signoff sim signoff/bunting_vref.toml drift --corner tt --samples 30`, and the sensitivity and the stage shares from the design-time bench named above, which is not rerun.
