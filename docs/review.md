# Design review

The plan was reviewed twice by reading, before any circuit was drawn. Each finding below was worked through a concrete failing case, the plan was changed, and a bench or run now covers it. Results are from schematic runs (`signoff sim` on `signoff/bunting_vref.toml`, or the sign-off run in CI where the row is a sign-off row); the layout is not drawn yet, so nothing here is extracted.

## First review

| # | failing case | severity | fix | covered by | result today (schematic) |
|---|---|---|---|---|---|
| R1 | A shunt gated from VREF or VG follows mu T^2 like I0, so I_C/I0 moves under 0.1 %/K and a corner can remove a breakpoint | high | Shunt nfet gated one pfet VSG above VSS (eight diode units in weak inversion), never from a node the injections move; ratio slope at least 0.5 %/K | `curv` bench: ratio slopes and both breakpoints at tt, ss_cold, ff_hot and 1.7 / 1.95 V | slope -1.04 to -1.09 %/K; breakpoints spread 12.0 C (cold) and 12.4 C (hot) over corners and supply; mismatch sigma at tt 2.0 C and 4.7 C (30 samples), so corners plus 3 sigma exceed 15 C (listed in `signoff/pending`) |
| R2 | MR gated from the pair's gate makes M2 and MR one composite device, so the loop has no defined current | high | MR gated from its own saturated diode M4 on an I0 copy | `igen` bench: I0 at tt, its temperature law | I0 = 1.02 uA at tt; I0 / T^0.19 within 4.2% of its mean at every corner (fitted exponent 0.15) |
| R3 | A kick on VBP alone leaves the cascode lines dead, the I0 copy stays at zero and the kick never releases; supply current alone looks alive | high | Kick on VBP and VBPC, release on a sense copy drawn through the PMOS cascode and gated by VBNC; every DC bench checks the VREF window, the kick gate at its rail and the sense diode above 0.25 V (a conducting sense copy, not a measured half of I0) | `startup` row at every corner and -40 / 27 / 125 C; `dip_restart` row (200 mV, 2 us dip); alive check in every whole-reference bench, with its own tests (`tests/cases/measure_alive_*`) | start-up 14.0 to 28.2 us (limit 40 us); VREF stays within 1% through the dip; with the VBPC kick removed (planted fault `kick_vbp_only`) the reference stays off and the `startup` row fails |
| R4 | PMOS mirrors at VOV 0.2 V leave no headroom at 1.7 V, ss, -40 C, and none at the 1.65 V trough of the supply square wave | high | PMOS mirrors at VOV near 0.1 V (VSG at most 1.25 V), matching from area; both bias branches and the 1.65 V trough in the budget | `headroom` row (ss_cold, 1.65 V) | whole reference: 91.1 mV worst margin (limit 50 mV) |
| R5 | The mismatch split left out the unit current; sigma(I0) of 2 to 3.5% gives 5 to 8 mV at VREF alone | medium | I0 in the split with its sensitivity (1.36 mV per 1%); large M1, MR, M4 and mirror devices | `vref` row `mismatch_sigma` (30 samples) and `igen` under 30 samples | sigma(VREF) 1.73 mV at tt (limit 8 mV); sigma(I0) 1.09% of I0, above its 1% allocation (listed in `signoff/pending`) |
| R6 | CCEN low leaves the correction mirrors' gates floating, so the uncompensated curve is wrong and so is the sign read from it | medium | Pass gate in each output gate line, clamp of the output gate to its own rail, inverter inside the block | `curv` bench with CCEN low at -40 and 125 C; `curv_toggle` transient both ways | 0.27 nA at most with CCEN low; the toggle lands within 0.00001 nA of the DC values both ways; with the cold output's sign swapped (planted fault `cold_sign_swapped`) drift at tt reads 114.6 ppm/C and `drift_typ` fails |
| R7 | A kick gate 150 mV below threshold still leaks about 2% of I0 at ff, 125 C (+4 mV at the hot end) | medium | Kick gate driven to its source once running | `kick_released` row in `startup` | kick gate within 1.46 mV of VSS at ff, 125 C, so its off current is in the pA range |

## Second review

| # | failing case | severity | fix | covered by | result today (schematic) |
|---|---|---|---|---|---|
| S1 | At ss, -40 C, 1.7 V the curvature shunt's drain gets 0.49 V (0.44 V at the 1.65 V trough) against about 0.60 V needed when its current is turned round by a PMOS diode, so the shunt goes triode and I_C follows VDD | high | A cascoded PMOS unit feeds the shunt's drain; the surplus J = I0 - I_C enters an NMOS diode (W=4 L=12 units) that holds the drain near 0.6 V; the comparators work on copies of J | `headroom` bench at ss_cold, 1.65 V; `curv` at 1.7 and 1.95 V | whole-reference worst margin 91.1 mV, with the curvature block inside it; breakpoints move under 0.1 C between 1.7 and 1.95 V |
