# Design review

The plan was reviewed twice by reading, before any circuit was drawn. Each finding below was worked through a concrete failing case, the plan was changed, and a bench or run now covers it. Results are from schematic runs (`signoff sim` on `signoff/bunting_vref.toml`, or the sign-off run in CI where the row is a sign-off row); the layout is not drawn yet, so nothing here is extracted.

## First review

| # | failing case | severity | fix | covered by | result today (schematic) |
|---|---|---|---|---|---|
| R1 | A shunt gated from VREF or VG follows mu T^2 like I0, so I_C/I0 moves under 0.1 %/K and a corner can remove a breakpoint | high | Shunt nfet gated one pfet VSG above VSS (eight diode units in weak inversion), never from a node the injections move; ratio slope at least 0.5 %/K | `curv` bench: ratio slopes and both breakpoints at tt, ss_cold, ff_hot and 1.7 / 1.95 V | slope -1.02 to -1.08 %/K; breakpoints spread 12.8 C (cold) and 13.2 C (hot) over the three corners on the real generator |
| R2 | MR gated from the pair's gate makes M2 and MR one composite device, so the loop has no defined current | high | MR gated from its own saturated diode M4 on an I0 copy | `igen` bench: I0 at tt, its temperature law | I0 = 1.02 uA at tt; I0 / T^0.19 within 4.1% of its mean (fitted exponent 0.15) |
| R3 | A kick on VBP alone leaves the cascode lines dead, the I0 copy stays at zero and the kick never releases; supply current alone looks alive | high | Kick on VBP and VBPC, release on a sense copy drawn through the PMOS cascode and gated by VBNC; every DC bench checks VREF window, kick gate at its rail and sense copy conducting | `startup` row at every corner and -40 / 27 / 125 C; `dip_restart` row (200 mV, 2 us dip); alive check in every whole-reference bench, with its own tests (`tests/cases/measure_alive_*`) | start-up 12 to 41 us (ss_cold at 125 C misses the 40 us limit, see `signoff/pending`); VREF stays within 1% through the dip |
| R4 | PMOS mirrors at VOV 0.2 V leave no headroom at 1.7 V, ss, -40 C, and none at the 1.65 V trough of the supply square wave | high | PMOS mirrors at VOV near 0.1 V (VSG at most 1.25 V), matching from area; both bias branches and the 1.65 V trough in the budget | `headroom` bench (`--schematic`, ss_cold at 1.65 V) | block runs: generator 95.7 mV, CTAT and PTAT 113.7 mV, curvature 122 mV worst margin (limit 50 mV) |
| R5 | The mismatch split left out the unit current; sigma(I0) of 2 to 3.5% gives 5 to 8 mV at VREF alone | medium | I0 in the split with its sensitivity (1.36 mV per 1%); large M1, MR, M4 and mirror devices | `vref` row `mismatch_sigma` (30 samples) and `igen` under 30 samples | sigma(VREF) 1.29 mV at tt (limit 8 mV); sigma(I0) 1.1 to 1.3%, above its 1% allocation |
| R6 | CCEN low leaves the correction mirrors' gates floating, so the uncompensated curve is wrong and so is the sign read from it | medium | Pass gate in each output gate line, clamp of the output gate to its own rail, inverter inside the block | `curv` bench with CCEN low at -40 and 125 C; `curv_toggle` transient both ways | under 0.42 nA with CCEN low; the toggle lands on the DC values both ways |
| R7 | A kick gate 150 mV below threshold still leaks about 2% of I0 at ff, 125 C (+4 mV at the hot end) | medium | Kick gate driven to its source once running | `kick_released` row in `startup` | kick gate within 1.5 mV of VSS at ff, 125 C; off current 0.07 nA |

## Second review

| # | failing case | severity | fix | covered by | result today (schematic) |
|---|---|---|---|---|---|
| S1 | At ss, -40 C, 1.7 V the curvature shunt's drain gets 0.49 V (0.44 V at the 1.65 V trough) against about 0.60 V needed when its current is turned round by a PMOS diode, so the shunt goes triode and I_C follows VDD | high | A cascoded PMOS unit feeds the shunt's drain; the surplus J = I0 - I_C enters an NMOS diode (W=4 L=12 units) that holds the drain near 0.6 V; the comparators work on copies of J | `headroom` bench at ss_cold, 1.65 V; `curv` at 1.7 and 1.95 V | shunt segment margin 192 mV, block worst 122 mV; breakpoints move under 0.05 C between 1.7 and 1.95 V |
