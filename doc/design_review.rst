=============
Design review
=============

The plan was reviewed twice by reading, before any circuit was drawn, and the landed schematic a third time, with the start-up states and the skew corners worked through it by a reviewer who had no part in its design. Each finding below was worked through a concrete failing case, the plan was changed, and a bench or run now covers it. The results of the first three reviews are from schematic runs (``signoff sim`` on ``signoff/bunting_vref.toml``, or the sign-off run where the row is a sign-off row), made before the layout was drawn. The layout review at the end gives extracted figures.

First review
------------

.. list-table:: First review
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result today (schematic)
   * - R1
     - A shunt gated from VREF or VG follows mu T^2 like I0, so I_C/I0 moves under 0.1 %/K and a corner can remove a breakpoint
     - high
     - Shunt nfet gated one pfet VSG above VSS (eight diode units in weak inversion), never from a node the injections move; ratio slope at least 0.5 %/K
     - ``curv`` bench: ratio slopes and both breakpoints at tt, ss_cold, ff_hot and 1.7 / 1.95 V
     - Superseded by T4: slope -1.15 to -1.20 %/K; breakpoints spread 2.5 C (cold) and 3.1 C (hot) over five corners and both supplies; mismatch sigma at tt 1.26 C and 3.25 C (30 samples), so corners plus 3 sigma are 6.3 C and 12.9 C, within 15 C
   * - R2
     - MR gated from the pair's gate makes M2 and MR one composite device, so the loop has no defined current
     - high
     - MR gated from its own saturated diode M4 on an I0 copy
     - ``igen`` bench: I0 at tt, its temperature law
     - I0 = 0.939 uA at tt; I0 / T^0.19 within 4.37 to 4.56% of its mean at the five corners
   * - R3
     - A kick on VBP alone leaves the cascode lines dead, the I0 copy stays at zero and the kick never releases; supply current alone looks alive
     - high
     - Kick on VBP and VBPC, release on a sense copy drawn through the PMOS cascode and gated by VBNC; every DC bench checks the VREF window, the kick gate at its rail and the sense diode above 0.25 V (a conducting sense copy, not a measured half of I0)
     - ``startup`` row at every corner and -40 / 27 / 125 C; ``dip_restart`` row (200 mV, 2 us dip); alive check in every whole-reference bench, with its own tests (``tests/cases/measure_alive_*``)
     - Start-up 12.9 to 36.1 us (limit 40 us); the sense check now reads a rail-level node (T7); the dip row gave way to the brown-out row (T2); with the VBPC kick removed (planted fault ``kick_vbp_only``) the reference stays off and ``startup`` reads 80 us
   * - R4
     - PMOS mirrors at VOV 0.2 V leave no headroom at 1.7 V, ss, -40 C, and none at the 1.65 V trough of the supply square wave
     - high
     - PMOS mirrors at VOV near 0.1 V (VSG at most 1.25 V), matching from area; both bias branches and the 1.65 V trough in the budget
     - ``headroom`` row (ss_cold, 1.65 V)
     - Whole reference: 72.4 mV worst margin (limit 50 mV)
   * - R5
     - The mismatch split left out the unit current; sigma(I0) of 2 to 3.5% gives 5 to 8 mV at VREF alone
     - medium
     - I0 in the split with its sensitivity (1.36 mV per 1%); large M1, MR, M4 and mirror devices
     - ``vref`` row ``mismatch_sigma`` (30 samples) and ``igen`` under 30 samples
     - sigma(VREF) 1.72 mV at tt (limit 8 mV); sigma(I0) at a copy 1.25% of I0, above its 1% allocation (T3, listed in ``signoff/pending``)
   * - R6
     - CCEN low leaves the correction mirrors' gates floating, so the uncompensated curve is wrong and so is the sign read from it
     - medium
     - Pass gate in each output gate line, clamp of the output gate to its own rail, inverter inside the block
     - ``curv`` bench with CCEN low at -40 and 125 C; ``curv_toggle`` transient both ways
     - 0.37 nA at most with CCEN low; the toggle lands within 2.2e-5 nA of the DC values both ways; with the cold output's sign swapped (planted fault ``cold_sign_swapped``) drift at tt reads 128.3 ppm/C and ``drift_typ`` fails
   * - R7
     - A kick gate 150 mV below threshold still leaks about 2% of I0 at ff, 125 C (+4 mV at the hot end)
     - medium
     - Kick gate driven to its source once running
     - ``kick_released`` row in ``startup``
     - Kick gate within 0.55 mV of VSS once running (ss_cold, -40 C, worst), so its off current is in the pA range

Second review
-------------

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result today (schematic)
   * - S1
     - At ss, -40 C, 1.7 V the curvature shunt's drain gets 0.49 V (0.44 V at the 1.65 V trough) against about 0.60 V needed when its current is turned round by a PMOS diode, so the shunt goes triode and I_C follows VDD
     - high
     - A cascoded PMOS unit feeds the shunt's drain; the surplus J = I0 - I_C enters an NMOS diode (W=4 L=12 units) that holds the drain near 0.6 V; the comparators work on copies of J
     - ``headroom`` bench at ss_cold, 1.65 V; ``curv`` at 1.7 and 1.95 V
     - Whole-reference worst margin 72.4 mV, with the curvature block inside it; breakpoints move under 0.05 C between 1.7 and 1.95 V

Third review: start-up states, mirror units, skew corners
----------------------------------------------------------

The landed schematic was reviewed against the specification and the changed plan. Each case below was run on the schematic (``signoff sim`` decks, or transients from ``.ic`` on its nodes); the results are from ``signoff run signoff/bunting_vref.toml`` at the five corners tt, ss_cold, ff_hot, sf and fs, unless the row says otherwise.

.. list-table:: Third review
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result today (schematic)
   * - T1
     - From VBP = 0, VBPC = VDD, VBN = 0 and the kick gate at 0 (``.ic``, no ``uic``) VREF stayed at 130 mV (tt), 342 mV (ss_cold) and 14 mV (ff_hot) after 1 ms with the kick released and 5.5 to 9.5 uA drawn: a second stable state. The pull-up that armed the kick hung on VBNC, held by an uncascoded copy; nothing pulled VBPC down
     - high
     - The kick stays armed until an I0 copy drawn through PU, PC and NC wins a current comparison against a fixed 12 to 29 nA pull-up; VBNC's copy runs through a PC unit and VBPC's pull-down through an NC unit; a 35 fF MIM arms the kick on each supply rise
     - ``restart`` bench at five corners and -40 / 27 / 125 C: rows ``restart_vbp_dead``, ``restart_vbpc_dead``, ``restart_vbn_dead``, ``restart_vbnc_dead``, ``restart_vbpc_vbn_dead``, ``restart_latched``
     - No second stable state is left. From that state VREF settles in 37.0 to 46.6 us, over 40 us at 27 and 125 C (``restart_latched``, open after three attempts); VBP, VBPC, VBN and VBPC with VBN dead: at most 38.4, 35.0, 8.4 and 35.1 us (met); VBNC dead: 35.6 to 41.9 us, over 40 at 125 C (``restart_vbnc_dead``, open after three attempts)
   * - T2
     - A brown-out to 1.0 V for 20 us left the kick off (VBNC kept its charge); VREF took 80 to 91 us after the supply's return to settle within 1%
     - medium
     - The new start-up re-arms on the supply's rise where the copies stop conducting at 1.0 V
     - ``startup`` bench, row ``brownout_restart`` (settled within 40 us of the return), five corners, -40 / 27 / 125 C; the 200 mV dip row that never moved VREF is gone
     - 16.9 to 37.3 us after the supply's return at the five corners (met)
   * - T3
     - The mirror reference was 80/20 and the copies 24/6, so every copy carried 3.6 to 8.1% more than I0 and no pair could share a common-centroid row
     - medium
     - One PMOS unit, W=60 L=15, for the reference and every VBP copy; M1 and M2 widened to W=48 so that I0's law holds with exact copies
     - ``igen``: rows ``unit_current``, ``unit_current_law``, ``unit_current_sigma`` (copy included); the generator alone was read on the schematic by a stretch row that needed the reference device's name, removed once the generator was drawn
     - A copy carries I0 to within 0.01%; I0 0.939 uA at tt; law within 4.37 to 4.56% at the five corners (met); sigma at a copy 1.25% of I0 over 30 samples and 1.22% over 100 (open after two attempts); the generator alone 0.88% over 30 and 0.95% over 100
   * - T4
     - At sf and fs the breakpoints moved about 30 K (fs: -25.6 and 58.5 C; sf: no hot break) and drift with CCEN high was 100.5 and 84.5 ppm/C against 69.2 and 64.5 with CCEN low: the shunt's overdrive was ``|VTP| - VTN``
     - high
     - sf and fs added as corners; the shunt is a pfet-gated half (a quarter of I_C) in parallel with an nfet-gated half referred to an nfet diode, so the n/p skew cancels (0.006 and 0.011 K per mV)
     - ``curv`` rows (breakpoints, ratio slopes, CCEN off) and ``drift`` rows ``drift_skew`` (sf, fs, at most 60 ppm/C) and ``correction_helps`` (CCEN-high drift over CCEN-low drift at most 1, every corner)
     - Breakpoints 5.4 to 7.9 C and 96.5 to 99.6 C at the five corners and both supplies (0.006 and 0.011 K per mV of skew); drift with CCEN high 19.4 (sf) and 18.1 ppm/C (fs) against 74.6 and 69.1 with CCEN low; the ratio is at most 0.28 at every corner (met)
   * - T5
     - Line regulation 4.74 mV/V at ss_cold against the 5 mV/V stretch row and the 2 mV/V budget: PA follows VDD and moves MA's VDS by 0.25 V
     - medium
     - NMOS cascodes on both pair drains, gates on a local long-diode bias near 1.0 V at every corner
     - ``line`` (stretch row ``line_regulation``) at five corners; ``headroom`` at ss_cold, 1.65 V
     - 0.26 to 0.45 mV/V at the five corners; headroom 72.4 mV; PSRR at 10 kHz rose to 56.3 to 60.9 dB (met)
   * - T6
     - ``stab`` returned its step through 10 Mohm to 0 V (82 nA DC load, 3.7 mV on VREF); ``curv`` and ``curv_toggle`` held VREF and PA with ideal sources at 0.82 and 0.55 V while PA spans 0.48 to 1.01 V
     - low
     - A 20 nA current step with no DC part; the curvature benches load the block with the real CTAT and PTAT stages through 0 V ammeters and read the CCEN-off leakage before the breakpoints
     - ``stab``, ``curv``, ``curv_toggle``
     - ``stab``: 0% overshoot at every corner, -40 and 125 C, for a 0.8 to 1.1 mV step; ``curv``: CCEN-off current 0.37 nA and the breakpoints of T4 at every corner; ``curv_toggle``: within 2.2e-5 nA both ways (met)
   * - T7
     - The benches' running check passed a dead reference: at ss_cold the old sense diode read 0.287 V on leakage in the second stable state, above its 0.25 V threshold
     - medium
     - ``sense`` is a rail-level output of the new comparison, required above 0.9 V
     - ``tests/cases/measure_alive_sense_leak.sp`` and ``measure_running_sense_leak.sp`` (the old state's values must fail on the sense check alone)
     - both cases fail as they must (``tests/measure.sh``)
   * - T8
     - Traps for the fixes: start-up static current (76 nA at ff_hot against 0.1 uA), VBP's 50 pF of gate against a 10 uA kick, the pre-bias follower's margin at ff_hot; a same-type shunt reference loses the CTAT slope, and body effect of stacked segments
     - low
     - Checked while designing T1 and T4
     - start-up static current from the ``iq`` and scratch runs; ``shunt_slope_cold`` and ``shunt_slope_hot`` at five corners; ``headroom``
     - Start-up static current 73 to 80 nA at ff_hot (transients while designing T1; not a sign-off row); shunt ratio slopes -1.15 to -1.20 %/K at the five corners; headroom 72.4 mV at ss_cold, 1.65 V

Layout review: the drawn and extracted reference
------------------------------------------------

The drawn reference was checked with ``signoff run signoff/bunting_vref_layout.toml`` (DRC, LVS, extraction, ``drawn_vref``) and every row of ``signoff/bunting_vref.toml`` was run again on the extracted netlist. Each finding below comes from those runs or from the drawing scripts' own checks; figures are extracted unless the row says otherwise.

.. list-table:: Layout review
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result today (extracted)
   * - L1
     - The kit's MIM generator draws squares of at most 30 um, so C_F as four 35.2 um squares could not be drawn
     - medium
     - C_F as six 29 um squares (10.2 pF); decouplers reshaped to 30 x 16 um at the same capacitance within 1%
     - LVS of ``bunting_vref`` (capacitors merged in parallel); ``psrr``, ``ripple``, ``stab``
     - LVS matched; PSRR at 10 kHz at least 48.8 dB; square wave at most 0.47 mV; 0% overshoot (met)
   * - L2
     - With the correction tuned on the schematic, the extracted first-order curve ran 3.1 mV lower at 125 C, so the hot correction overshot: drift 23.9 ppm/C at tt, 31.0 at ff_hot, hot breakpoint 101.4 C at fs, 1.7 V (window 86 to 101)
     - high
     - Traced to VG by swapping one extracted block at a time into the schematic (generator -6.9 mV, CTAT stage +3.9 mV at 125 C): the drawn finger widths fall in other model bins. The hot output drawn in fingers as wide as its diode's, g_h = 36/24, and the fourth hot J copy 2.5 um wide, tuned on the extracted reference
     - ``drift`` rows and the ``curv`` breakpoint rows at five corners and both supplies
     - Drift 18.1 ppm/C at tt and 12.3 to 23.6 over the corners; breakpoints 6.1 to 8.7 C and 95.0 to 99.8 C (met)
   * - L3
     - The schematic's 20 fF wire-load estimates were low: the extracted bias lines carry 281 to 650 fF (VBP 650 fF, mostly to VDD over the PMOS rows), and VREF 620 fF, nearly all of it to VSS
     - low
     - Wire loads removed from the top once drawn; VREF runs between VSS tracks (4.5 fF to VDD)
     - every whole-reference row on the extracted netlist
     - Start-up at most 37.8 us and brown-out at most 37.9 us (met); restart with VBP dead 42.0 us at ff_hot, 125 C (open, 38.4 us on the schematic)
   * - L4
     - The headroom bench reads VDSAT by device name, and the extracted netlist renumbers its devices: the row cannot be read on the drawn reference
     - medium
     - The row stays open with a reason that starts with ``tool:``; ``make headroom-schematic`` runs the bench on the schematic in CI and requires it met
     - ``headroom`` (schematic, ss_cold, 1.65 V)
     - 72.4 mV on the schematic (met); open on the extracted netlist
   * - L5
     - The two planted circuit faults patched the schematic alone; with the top drawn, the faulty schematic no longer matched the layout, and sign-off counted both as errors, not catches
     - medium
     - Each circuit fault is planted in the schematic and in the drawn block alike, so LVS still matches, and its entry rebuilds the layout
     - ``kick_vbp_only`` (``startup``), ``cold_sign_swapped`` (``drift_typ``)
     - Both caught: start-up 80 us (not settled) at tt, -40 C; drift 131.0 ppm/C at tt
   * - L6
     - A slip in a drawn matched row (an MA unit's drain on DB) must not pass
     - medium
     - Planted layout fault ``pair_drain_swapped``, a patch to the PTAT stage's script
     - ``lvs`` of the layout configuration
     - Caught by LVS
   * - L7
     - Rebuilding the top alone broke every flipped block in DRC and LVS (823 poly-contact spacing errors), while a clean build passed: the top's session wrote back every cell it had read
     - medium
     - Only a block's session writes its generated devices; the top writes its own GDS alone
     - ``make layout`` after a change to the top script, then the layout configuration's DRC and LVS
     - DRC clean and LVS matched after rebuilding the top twice in a row
   * - L8
     - The drawing scripts' own metal3 check modelled a track as 0.4 um wide where 0.5 um is drawn, so two tracks of different nets sharing a level could end 0.29 um apart unrefused
     - low
     - The check takes the drawn width
     - every block script, rebuilt with the corrected check
     - No block refused; DRC clean
   * - L9
     - Area 83,750 um^2 against the plan's 0.025 mm^2
     - low
     - None: the devices alone take about 0.028 mm^2 (21,300 um^2 of gate and 7,000 um^2 of MIM); the blocks are 2.1 to 7.1 times their gate area, and the top leaves about a quarter of its box empty
     - ``bunting_vref.area_um2`` in the layout run
     - 83,750 um^2 (open against the plan's target, which is not a row of the specification)

Model review: the real-number model against the extracted reference
-------------------------------------------------------------------

The model (``model/bunting_vref.sv``) was fitted at each corner by the ``model`` bench on the extracted reference and run in its self-checking Icarus bench ``model_tb``. Each finding below is a check of the model, its fit or its bench that caught something while they were written; figures are from ``signoff sim signoff/bunting_vref.toml model`` (``make model``, extracted) at the five corners, and from ``make -s model-tb`` and ``make model-tb-tests`` (model).

.. list-table:: Model review
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result today
   * - M1
     - A least-squares quadratic for the first-order curve left 1.62 mV between model and transistors at 125 C, tt: the CCEN-low curve bends more than a quadratic at its hot end
     - medium
     - The quadratic is the minimax one (Lawson's iteration), which spreads the rest evenly over the sweep
     - ``model_agreement`` (``model.err_max_mv``) at every corner
     - 0.885 to 0.910 mV at the five corners (at most 3; model against extracted)
   * - M2
     - A first-order supply gain fitted as an envelope that never lies below the transistors' put the pole at 18 Hz: the model's rejection at 10 kHz read 15 dB worse than the transistors', because a first-order curve cannot follow the transistors' peak near 300 kHz and fall again
     - medium
     - A0 from 10 Hz, AINF the sweep's peak, the pole set so that the model's gain at 10 kHz equals the transistors'
     - ``model_supply_under`` and ``model_supply_over_10m`` (printed); ``model_tb``'s gain and phase at 10 kHz and 10 MHz against the parameters
     - Under-states the transistors' gain by at most 1.5 to 2.3 dB (near 3 kHz); over-states it by 18.3 to 19.1 dB at 10 MHz (model against extracted)
   * - M3
     - The supply current's least-squares quadratic missed the leakage rise at 125 C by 0.128 uA at every corner
     - low
     - Minimax quadratic for the current too
     - ``model_current`` (at most 0.16 uA, 1% of the specification's 16 uA)
     - 0.064 to 0.065 uA (model against extracted)
   * - M4
     - At ff_hot the fit stopped: the supply sweep from 1.95 V ends 15 uV below the corner's own supply after the 1 ohm feed, and the fit refuses a sweep that does not span the corner supply
     - low
     - The supply sweep starts at 2.0 V
     - the fit's own check; ``model`` at ff_hot
     - Fitted at ff_hot
   * - M5
     - With the fitted parameters, the planted case that doubles the start-up delay changed nothing (the fitted delay is 0 at every corner: the transistors pass 50% before the supply reaches VON)
     - low
     - The case stays in as a listed miss (``tests/cases/model_tb.misses``); a case that doubles the settling constant was added
     - ``make model-tb-tests``
     - 9 cases caught, 1 listed miss (model)
   * - M6
     - The planted parameter file without IV still compiled: its edit matched the one-line placeholder list, not the generated one-parameter-a-line list, so it planted nothing (the test's own comparison said so)
     - low
     - The edit deletes the IT2 line of the generated list
     - ``make model-tb-tests``
     - Caught: the bench stops at time 0 and prints no figures
   * - M7
     - A correction output with its sign swapped must move a figure of the model
     - medium
     - Planted circuit fault ``hot_sign_swapped``: the hot correction sources into VREF instead of PA, in the schematic and the drawn block alike (LVS still matches)
     - ``model_drift_typ`` (``model.tc_ppm`` at tt, at most 60 ppm/C)
     - Caught: 94.5 ppm/C at tt (23.8 without the fault; model against extracted)
   * - M8
     - The committed parameter files could fall behind the circuit after a change
     - medium
     - The ``model`` bench also runs the committed file of its corner against the transistors
     - ``model_params_current`` (``model.err_committed_mv``, at most 3 mV) at every corner
     - 0.885 to 0.910 mV (model against extracted)

Wake review: the drawn reference after supply events
-----------------------------------------------------

The drawn reference was run through supply ramps and dips, and its generator loop and benches were read again. Each finding below comes with the case that shows it; figures are from ``signoff run signoff/bunting_vref.toml`` at the five corners on the extracted netlist unless the row says otherwise, and the ``before`` figures are from the same benches on the extracted reference before the generator was changed.

.. list-table:: Wake review
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result today (extracted)
   * - W1
     - A 100 us supply ramp leaves VREF 14 to 16% low at the ramp's end and settled only 41 to 63 us later: the kick releases at 1.0 to 1.26 V, and the generator then climbs along a 14 us slow mode
     - high
     - The generator's slow mode cut to about 4.5 us (return ratio 0.29 to 0.38, see W3); a start-up that holds the generator until the supply can carry it was tried twice and not kept (``doc/design-notes.md``)
     - ``wake_settle`` (``wake``: ramps from 0 of 1, 10 and 100 us, dips to 1.0 and 0.6 V for 20 us and to 0 V for 5 us; at most 20 us), ``make wake`` for a 1 ms ramp and a slow sag
     - Met: at most 19.3 us (ss_cold, -40 C, the 100 us ramp); before, 35 to 45 us, the 100 us ramp never within its record. ``make wake``'s long cases are in ``doc/wake.md``
   * - W2
     - Dips to 1.0, 0.6 and 0 V, and ramps of 1 and 10 us, overshoot by 10 to 62%: the comparison node's 35 fF holds the kick on after the supply returns, every PMOS copy is overdriven, VG rises and the PTAT stage's output charges VREF
     - high
     - Open: the kick's strength alone trades dip peaks against ramp settling, and a kick limited by an uncascoded-copy comparison needs a reference that the long pull-up chain cannot give (two attempts, ``doc/design-notes.md``)
     - ``wake_peak`` (at most 5%)
     - Open: 20.7 to 69.5% (ff_hot, 27 C; the dips); before, 20 to 62% (``signoff/pending``)
   * - W3
     - The generator's return ratio was 0.69 to 0.73, 3 dB from latching, with a slow mode of 14.5 us; every DC point needs gmin stepping; ``stab`` covered neither this loop nor CCEN low
     - medium
     - M4 stacked on MR's drain node x and MR one unit of M4's size, the VBNC diode's current into x as well: MR's overdrive is n VX + VOV4 and a rise of I0 is partly taken back from M2
     - ``return_ratio`` (``igen``: 1 less a current drawn from VBP over its effect on a unit copy; at most 0.5); the output loop's phase margin is not yet measured (its break needs a port of the PTAT stage)
     - Met: 0.30 to 0.38 at the five corners (0.71 at tt before); ``igen`` 30-sample sigma(I0) 0.96% (1.26% before), I0 / T^0.19 within 2.6 to 3.2%; DC points still need gmin stepping (set by the start-up's sense path and the other blocks, not by the generator)
   * - W4
     - PSRR at 10 kHz is 48.8 dB extracted against 59.7 on the schematic (ss_cold); taking the 65 fF from VBP to VSS out of the extracted netlist gives 53.9 dB
     - medium
     - VBP's tracks between VDD guard tracks over a VDD plate in the generator, CTAT stage, correction block, start-up and top channels; the generator's, CTAT stage's and start-up's port spines ordered VSS, VDD, VBP: VBP to VSS 23 fF (65 fF before)
     - ``psrr_budget`` (at least 50 dB at every corner)
     - Met: 58.8 dB at ss_cold, 58.8 to 65.1 dB at the five corners (48.8 dB before)
   * - W5
     - ``vref`` read VREF 1.96 mV above its settled value, ``iq`` 1.3% high, ``ripple`` measured before the slow mode had settled, ``drift`` checked the running state only with CCEN high
     - medium
     - ``vref`` and ``iq`` run 150 us and refuse a record whose VREF moves more than 0.05 mV over its last 20 us (``benches/measure/steady.ctl``); ``ripple`` reads 38 to 40 us after the wave starts; ``drift`` checks both sweeps
     - the measure tests ``tests/cases/measure_steady_*``; every run of those benches
     - ``vref`` reads 827.05 mV at tt and moves under 0.05 mV over its last 20 us at every corner and sample; ``iq`` 13.74 uA; ripple at most 0.42 mV
   * - W6
     - The model's drift shape, start-up and update (23.8 against 18.1 ppm/C at tt; no overshoot; a free-running 10 ns update)
     - medium
     - Not yet done: the model is refitted to the changed generator but not rebuilt
     - ``model`` and ``model_tb``
     - Open: the model's drift is now 16.4 against the transistors' 16.9 ppm/C at tt, because the transistors' curve changed; its start-up, overshoot and update are unchanged, and the Icarus bench has no slow-ramp or dip case yet
   * - W7
     - CTAT M33 and M34 halves drawn in two orientations; area 83,750 um^2
     - low
     - M33 and M34 halves drawn with every source on the left; the area is not yet reduced
     - LVS; ``area_budget`` (at most 50,000 um^2) in the layout run
     - LVS matched with one orientation; area 84,968 um^2 (open, ``signoff/pending``)
   * - W8
     - fs, 1.95 V, -40 C: kick held or re-armed in 5 of 100 mismatch samples (margin 4.6 nA, sigma 3.1)
     - high
     - 36-unit pull-up, comparison mirror at L = 8
     - ``kick_released_mismatch``, ``release_margin``, ``make startup-mismatch``
     - Met: margin 8.8 nA or more, sigma 1.8; 0 of 100
   * - W9
     - Shunt B's reference stacked two diode-connected nfets in one branch
     - low
     - R's drain holds B's gate; a follower lifts R's gate
     - ``make diode-stack``; ``curv``
     - Met: no stacked branch; breakpoints -0.6 to 2.9 C, 94.1 to 99.6 C
   * - m1
     - Leaving ``unit_current_sigma`` pending was unnecessary: the breakpoint copies need their matching (the hot break moves about 3.3 K per 1% of copy error)
     - minor
     - The row stays at 1%; the generator's loop units and the breakpoint copies keep their size
     - ``unit_current_sigma`` (30 samples, tt)
     - Met: 0.96% (1.26% before), with the generator's loop units and the breakpoint copies unchanged in size
