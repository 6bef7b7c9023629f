Design review
=============

The architecture was reviewed before any circuit existed. Each finding below is a failing case worked through by hand, with the fix that went into the plan and the bench or run that now covers it. "Existing" means the run is in the repository and was run on the current design; "to come" means it is not built yet and stands in ``signoff/pending``. Rows R1 to R13 come from the first review, S1 from a second reading of the plan, F1 to F5 from a review of the first cut's runs, P1 to P5 from a review of the plan for the drawn core and the model, D1 to D4 from a review of the replica change, which had simulations of its own, G1 to G5 from a review of the drawn core's runs and the model, Q1 to Q5 from a review of the plan for the release, the drawn macro and the third-order version, K1 to K5 from a review of the release, K6 from a reading of the datasheet, and S4 and S5 from a review of the plan for hibquad3 and its cutoff lock. That review's S1 to S3 are the lock's; its S1 stands here as S1 (lock), to keep it apart from the S1 above. Figures per corner are in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The noise budget counted node A1 only. Noise at A2 reaches the input with weight (s + d)/f and the output tap's noise with 1/H(0), which in a 1 : 2 loop gave about 50 dB at tt.
     - serious
     - Taps of 5 and 7 fingers of one device (1 : 1.4), Q = 0.714, H(0) = 1.4.
     - Existing: the noise bench prints the output noise power grouped into A1, A2, output, bias and bench (``noise_*_pct``) at every corner. At tt A2 carries 58%, A1 33%, the output 9%. The model's dynamic range, from the .noise of the node runs through its own transfer weights, is within 0.03 dB of the noise bench at the four corners on the extracted core.
   * - R2
     - Full scale read as a differential peak of I_B/2 gives about 3 dB less dynamic range.
     - serious
     - Full scale is I_B/2 on each pin (a differential peak of I_B). The other reading is printed as ``dr_strict_db``.
     - Existing: noise bench, every corner.
   * - R3
     - With 0.13 um cascodes V_BI at the slow corners leaves the replica source and switch too little headroom, and the mirrors leave saturation at code 15.
     - serious
     - Cascodes at L = 0.5 um, V_BI placed low in its window. The replica's code-weighted current comes from copies of the integrator's own array units through their own switches (2 x I_B(code) since F2), and its headroom figure shows that to be enough (178 mV above V_DSAT at ss_hot, code 15, schematic), so the extra PMOS mirror of the plan was not needed.
     - Existing: ``blk_dynbias`` (schematic only, ``make blocks``) at every corner and code (``replica*_mv``, ``lower*_mv``, ``upper*_mv``), ac and lowpass at ss_cold.
   * - R4
     - At code 0, vbi and vbp charged by 5 to 10 uA take up to 1.3 us, so wake-up misses 1 us at ss_cold.
     - serious
     - vbp diode at 8 x iref (96 uA). The replica carries 2 x I_B(code), 45 uA at code 0 since the code law became (2 + code) x 192/17 uA (G1), in place of the first cut's separate 24 uA floor (F2). vbp carries about 23 pF of array gates (0.25 pF a unit, from an AC run of one 32u/1u device), over the 5 pF budget, and the wake-up bench is what covers it.
     - Existing: wakeup bench at every corner, with vbp, vbi and both input nodes saved: 212 to 314 ns on the extracted core (``signoff run`` on f956c94).
   * - R5
     - A macro that never wakes has a flat output that meets a 1% band at once.
     - moderate
     - ``benches/post/wakeup.py`` accepts no settling unless the final output is within 1 dB of H(0) times the input. Such a macro has not woken within the run, and the script gives the whole run after release (5000 ns) as ``t_wake_ns``, so the row fails with a figure rather than voiding the run, which sign-off would not count as a caught fault.
     - Existing: tests of the script with a dead, a doubled and an inverted output, and the planted fault ``tests/faults/dynbias_pd_from_pdb.patch`` (dynamic bias powered down by pdb, vbi held at vss), which fails wake0 at every corner.
   * - R6
     - Uncascoded PMOS current on node A with a short L drops the integrator DC gain to about 7 at ss_hot.
     - serious
     - Array units 32u/1u, CMFF PMOS at L = 1 um.
     - Existing: ``blk_int`` prints ``dc_gain`` per code (36.7 at ss_hot, worst code, ``signoff run signoff/hq_int.toml`` on f956c94, extracted core) and the lowpass bench reads the passband gain at every corner.
   * - R7
     - Array headroom was budgeted at ss_cold only.
     - moderate
     - Headroom checked at both slow corners with m = 1/2.
     - Existing: ``blk_int`` ``head_half*_mv`` (187 mV at ss_cold, 175 mV at ss_hot, code 15).
   * - R8
     - No bench drove code 15 at full scale.
     - serious
     - The lowpass bench drives 1 MHz at full scale plus 200 MHz at a quarter of it.
     - Existing: lowpass at every corner.
   * - R9
     - Output tap cascodes drain into the pins at vdd/2 less the swing, below node-A level at ss_cold.
     - moderate
     - 250 Ohm load to vdd/2, V_BI low in its window.
     - Existing: ``blk_dynbias`` includes the output tap cascodes in its margins.
   * - R10
     - At code 0 the mirror devices are in weak inversion, where a few mV of threshold mismatch gives a signed loss and a DC offset.
     - serious
     - In the first cut (10u/0.13u devices) the current error was about 10% a sigma, THD under mismatch reached -34.2 dBc in the worst of 8 samples at tt, and fc0 spread by 12% (sigma/mean, 16 samples). The mirror family now uses 2u/0.3u fingers (F1), which gives -40.0 dBc and 4.8% on the schematic. On the extracted core fc0 spread by 4.3%, and THD under mismatch read -35.1 dBc in 1 of 8 samples after three recorded attempts. The fourth, the code law (2 + code) x 192/17 uA (G1), holds it: -37.87 dBc in the worst of 8 samples, fc0 sigma/mean 3.8% (``signoff run`` on f956c94, extracted core, ``doc/notes/thd-under-mismatch.md``).
     - Existing: ``thd0_mismatch`` (8 samples at tt and ss_hot; with every leaf extracted one sample of eight misses, listed in ``signoff/pending``) and the stretch rows ``fc0_mismatch`` and ``fc15_mismatch`` (ac, 16 samples at tt, sigma/mean at most 0.05), which left CI for its CPU budget and run in ``make record-spread`` (``doc/records/spread.md``: 4.33% and 1.55% with every leaf extracted). Not run: the same at ss_cold. The model's spread record (``make record-mismatch``, 100 samples at tt on the extracted core, ``doc/records/mismatch.md``): fc0 sigma/mean 3.93% from the model against 3.82% from 16 transistor samples, whose own model figure is 3.78% (on f956c94; 5.5% and 4.3% under the earlier law on d9330cd). ``make record-mismatch`` also gives THD at code 0 and the offset over 32 samples (``doc/records/distortion.md``): 0 of 32 over -36 dBc, worst -36.07 dBc. Not run: the same at ss_cold.
   * - R11
     - The ff_hot window at code 15 is narrow once V_DSAT comes from the real gm.
     - moderate
     - Cascodes with 8u fingers, V_BI from a replica at K = 2. Since F1 the mirror family is at L = 0.3 um, whose lower threshold (0.19 V at ff_hot) moves node A down, so the V_DSAT window at ff_hot is closed at code 0 (-20 and -35 mV) and even at code 15 (+4 and -4 mV at m = 0), on the schematic. Saturation is judged by the integrator's DC gain (P2).
     - Existing: ``blk_dynbias`` (schematic only) at ff_hot for the margins, and the rows ``int_dc_gain`` and ``int_dc_gain_half`` on the extracted core (see P2).
   * - R12
     - Dynamic range at fast, -40 C, 1.32 V and the low-capacitance corner is about 1 dB worse than at any locked corner.
     - moderate
     - Run once at that crossing before the corners close.
     - Run once outside CI: ``signoff sim signoff/hibquad.toml noise --corner ff_hot --at temp=-40`` gave 50.2 dB, above the 49.6 dB of ff_hot at 105 C, so the crossing is not the worst case for this design.
   * - R13
     - fc0 near 5.7 MHz, and the rejection row needs fc15 of 47 MHz or less at tt.
     - minor
     - Budget set to 5 to 10 MHz at code 0 and at most 47 MHz at code 15. The code law of G1 doubled the code-0 current, so fc0 is now 11.46 MHz at tt; the code-0 budget gave way to the fc ratio's of 3.5 or more, and code 15 is where it was.
     - Existing: ac at every corner (11.46 and 42.92 MHz at tt, fc ratio 3.64 to 3.74, ``signoff run`` on f956c94, extracted core).
   * - S1
     - Only a configuration of kind models judges the filter, so a drawn hq_int with an LVS error, or wiring that pulls fc15 under 24 MHz at ss_hot, would pass, and fc15 is met on the schematic although its row reads "after extraction".
     - serious
     - hq_int gets a configuration of kind analog (DRC, LVS, extraction) when it is drawn, and both integrators of the filter benches then simulate its extracted netlist. Until then no fc15 figure counts for release.
     - Existing: ``signoff/hq_int.toml`` (kind analog) holds the drawn core to DRC, LVS and ugf15 on its extracted netlist (SIGNOFF PASS), and ``signoff/hibquad.toml`` simulates that extracted netlist in both integrators for every row.
   * - F1
     - At code 0 each mirror device of the first cut carried 12 uA in 10u/0.13u, deep in weak inversion, where the kit's 2 nm length spread alone moved the threshold by 2.3 mV. Measured: thd0_mismatch -34.2 dBc (3 of 8 samples over -36), fc0 sigma/mean 12% over 16 samples at tt, passband gain 1.8 to 4.1 dB, and dr15 49.57 dB at ff_hot from the short devices' flicker noise.
     - serious
     - Mirror family, taps and CMFF sense devices on 2u/0.3u fingers (the length term falls to 0.5 mV), C cut to 2 x 29.5u x 29.5u to hold fc15, CMFF PMOS mirror on 14u/1.4u fingers for its thermal noise. On the schematic: thd0_mismatch -40.0 dBc, fc0 sigma/mean 4.8%, dr15 50.9 dB at ff_hot. On the extracted core fc0 spreads by 4.3% and dr15 holds at every corner, but thd0_mismatch reads -35.1 dBc in 1 of 8 samples, which stays open (R10). The note ``doc/notes/resized-mirror-family.md`` gives the reasoning and what was tried.
     - Existing: ``thd0_mismatch`` and ``dr15`` at every corner in ``signoff run``, and ``fc0_mismatch`` and ``fc15_mismatch`` (stretch, 16 samples at tt) in ``make record-spread``, every leaf extracted.
   * - F2
     - The replica's 24 uA floor added to its code-weighted current, so its M2 ran at five times the mirror's current density at code 0 and 1.9 times at code 15. Upper margin -74 mV and DC gain 21 at ff_hot, code 0. Lower margin at m = 1/2 of -9.6 mV at ss_hot and -21 mV at ff_hot, code 15.
     - serious
     - The replica now carries 2 x I_B(code) from full-size array units with no separate floor, and its M2 and M4 are 5-finger copies of M1 and M3 (K = 2), so its density follows the mirror's at every code. The plan change went through its own review (D1 to D4). On the schematic the DC gain at m = 0 is 34 or more at every code and corner, and V_BI at ff_hot, code 15 sits between edges 4 mV apart.
     - Existing: ``int_dc_gain`` (met) and ``int_dc_gain_half`` (unmet at ff_hot, see P2), ``blk_dynbias`` margins (schematic only) at the four corners, ``make crossings``.
   * - F3
     - Margins thinner than a tape-out review accepts: dr15 0.36 dB at tt, THD at code 0 0.7 dB at ss_hot, fc15 30.9 MHz at ss_hot against the 30 MHz stretch row that must hold after extraction.
     - moderate
     - Margin targets on the schematic: dr15 at least 50.5 dB, THD at code 0 at most -37.5 dBc, fc15 at least 30 MHz, fc_ratio at least 3.5, power15 at most 6 mW, wake0 at most 700 ns. Every one is met on the schematic and on the extracted core (results table of the README, with each row's worst corner and margin).
     - Existing: the locked rows at every corner on the extracted core.
   * - F4
     - The vbp net carries about 20 pF (budget 5 pF) and power-down draws 1.96 uA at ff_hot (budget 1.5 uA), while both rows hold.
     - minor
     - Re-checked after the resize. The replica's full-size units add about 3 pF on vbp (about 23 pF in all), and power-down draws 2.10 uA at ff_hot on the schematic. Both budgets are still missed and both rows still hold, so nothing was changed.
     - Existing: ``wake0`` at every corner and ``pdown`` at ff_hot.
   * - F5
     - The design review (R10) and the note on THD under mismatch gave -22.7 dBc, while the run and the pending list gave -34.2 dBc.
     - minor
     - Both now give the first cut's run figure (-34.2 dBc, on d2094a8) and the resized one.
     - Reading of R10 and ``doc/notes/thd-under-mismatch.md``.
   * - P1
     - Benches probed devices inside hq_int by name, and the noise post step grouped sources by device name. signoff renumbers the devices of an extracted netlist, so blk_int and the noise grouping would fail on the drawn core.
     - serious
     - Benches read by rows print only net, terminal-current and ac figures. The array-headroom probes moved to ``blk_int_headroom``, which with ``blk_dynbias`` runs on the schematic only (``make blocks``), and which no row reads. The noise sources are grouped by following each one's channel through its block's inner nets to a net of the top level (inp and inn for A1, ap2 and an2 for A2, outp and outn for the output).
     - Existing: both configurations on the extracted core, and tests of the noise grouping on a schematic-style and an extracted-style netlist.
   * - P2
     - At ff_hot, code 0, the mirror's and cascode's V_DSAT margins add to about 0 at m = 0 and about -29 mV at m = 1/2 whatever V_BI is, so both margins cannot be held at 0 or more.
     - serious
     - Saturation is judged by the integrator's DC gain, worst code, at m = 0 and m = 1/2 (at least 20, rows of our own in ``signoff/hq_int.toml``). At m = 0 it holds at every corner. At m = 1/2 it is 14.96 at ff_hot, code 15, under 20 from code 9 up, after seven recorded attempts (``signoff/pending``). The filter rows at ff_hot, which see this loss, all hold.
     - Existing: ``int_dc_gain`` and ``int_dc_gain_half`` in ``signoff/hq_int.toml``, from blk_int at every corner on the extracted core, and the same figures at the crossings (``doc/crossings.md``).
   * - P3
     - The model's block deck saw no hq_cmff, no landing outputs, no wire loads and not the bench's 0.2 pF at A1. At tt on the schematic the ideal loop from blk_int's unity-gain frequency came out 1.3% (code 0) to 2.6% (code 15) above the ac bench, half of model_fc's 5%.
     - moderate
     - The model's node runs (``benches/model/nodes.sp``) are the whole filter wired as ``ip/hibquad.sp`` wires it, with ammeters at every tap landing. One node A is driven and the other held at zero differential ac voltage by 1 F, which is open at DC, so each node sees its own hq_cmff, every output that lands on it, the top-level wire loads and (at A1) the bench's source, at the filter's own operating point. C_eff is read at A1 and A2 apart: 6.42 and 6.22 pF at tt, code 15, on the extracted core, the difference being the bench's 0.2 pF.
     - Existing: ``model_fc`` at every corner on the extracted core (0.60 to 0.68%, worst at code 15 or near it), a test that the node deck wires the blocks as ``ip/hibquad.sp`` does, and a test of the whole chain on ideal stand-in blocks whose gm, C_eff, loss and pole are known.
   * - P4
     - A circuit fault outside every block that the model simulates leaves every model figure unchanged, so it tests the transistors, not the model.
     - moderate
     - The model fault is in hq_int, which the node runs simulate: tap a drawn with 4 fingers instead of 5 in the schematic and the layout alike, so LVS still matches (``tests/faults/hq_int_tap_a_four_fingers.patch``, rebuilt by ``make layout``). The loop's forward and feedback weights fall to 0.8, and the model's H(0) at code 15 rises to 4.25 dB at tt (2.55 dB on the clean core) with Q at 0.57. Rows of our own hold the model's H(0) to the passband-gain limits (``model_h0``), and its fc15 and DR to the limits of the transistor rows (``model_fc15``, ``model_dr15``).
     - Existing: the fault entry of ``signoff/hibquad.toml``, which fails ``model_h0``.
   * - P5
     - An array switch on the wrong code line changes only codes 1 to 14, and every row reads code 0 or code 15, while hibquad.toml runs no LVS.
     - minor
     - The layout fault sits in hq_int.toml: a patch to ``layout/hq_int.py`` that gates one codeb2 unit from codeb1, with ``fails = "lvs"`` and ``make layout`` as its build.
     - Existing: the fault entry of ``signoff/hq_int.toml``, caught by LVS.
   * - D1
     - Replica change: with m = 1/2 no V_BI keeps every device saturated by V_DSAT. With V_BI forced from 0.34 to 0.94 V in 10 mV steps on the first cut's devices, the best worst-device margin at ff_hot is -29, -8 and -17 mV at codes 0, 7 and 15, and -15 mV at ss_hot, code 15, where the CMFF sense device and its cascode set both edges.
     - serious
     - K is set against the DC-gain rows of P2, not a V_DSAT band, and the margins are printed per code for information.
     - Existing: ``int_dc_gain``, ``int_dc_gain_half``, and ``blk_dynbias`` and ``blk_cmff`` at the four corners.
   * - D2
     - Replica change: a fixed density ratio does not hold a fixed margin. At the plan's K of 3 to 5, V_BI at ss_hot, code 15 is 0.81 to 0.89 V and the upper margin at m = 0 is -75 to -135 mV, and the least DC gain at ff_hot falls to 23.3 at K = 4 against 45.4 at K = 2.
     - serious
     - K = 2, set by runs at ff_hot after the resize (5-finger copies of M1 and M3 at twice their current). With 3-finger copies V_BI sat 111 mV high at ff_hot, code 15.
     - Existing: ``blk_dynbias`` and ``int_dc_gain`` at the four corners and ``make crossings``.
   * - D3
     - Replica change: headroom of the replica's unit and switch fails at K of 4 or more, 37 mV above its knee at ss_hot, code 15 at K = 4 and -11 mV at K = 5, against a 40 mV budget.
     - moderate
     - K = 2, which leaves 178 mV at ss_hot, code 15 on the schematic.
     - Existing: ``blk_dynbias`` replica headroom at ss_cold and ss_hot.
   * - D4
     - Replica change: a longer mirror L lowers the ff_hot threshold from 0.33 V (0.13 um) to 0.19 V (0.3 um), which moves node A and the upper window edge down by about 0.14 V.
     - moderate
     - The resize took L = 0.3 um for matching, and K was set after it. The cost is the DC gain at ff_hot, m = 1/2 of P2.
     - Existing: ``int_dc_gain_half`` at ff_hot, listed as unmet.
   * - G1
     - The differential output carried a DC offset at code 0 of 4.9 uA rms over the 8 samples of thd0_mismatch (-7.05 uA in sample 3) against 16.8 uA of bias in the output tap, and HD2 followed it: -36.5 dBc at 7.05 uA, -79 dBc at 0.51 uA. That was the thd0_mismatch miss (-35.09 dBc). No bench printed the offset, which a video user needs as a black level.
     - serious
     - An offset bench (``benches/offset.sp``, no input, mean of the last 1 us of a 3 us transient at codes 0 and 15), the per-source analysis of Q1, then the fix: the code law I_B = (2 + code) x 192/17 uA, which doubles the code-0 current and leaves code 15 where it was. thd0_mismatch now reads -37.87 dBc in the worst of 8 samples (sample 6, offset -10.3 uA). The offset itself rose with gm, to 7.75 uA sigma at code 0 against its 2.4 uA stretch budget, which stays open in ``signoff/pending``; at code 15 it is 28.98 uA against 38.4 uA.
     - Existing: ``thd0_mismatch`` in ``signoff run``, and the stretch rows ``offset0_sigma`` and ``offset15_sigma`` (16 samples at tt) in ``signoff run`` on f956c94 (core extracted) and since in ``make record-spread`` (every leaf extracted: 7.29 uA and 26.01 uA). ``make record-mismatch`` adds THD at code 0 and the offset over 32 samples (``doc/records/distortion.md``).
   * - G2
     - The CMFF leaves about -10 uA of common-mode current at the output pins at code 15 (-9.0 to -12.6 uA at the crossings), while the README said that no DC flows out of the macro.
     - moderate
     - The offset bench also prints the common-mode current a pin at codes 0 and 15 (``icm0_ua``, ``icm15_ua``), the datasheet gives it in its section on the output offset, and the README sentence gives the measured figure: 0.20 uA at code 0 and 8.60 uA at code 15 into each pin at tt, 7.36 to 12.66 uA at code 15 over the four corners.
     - Existing: ``signoff sim signoff/hibquad.toml offset --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` on f956c94 (extracted core), the 16 samples of the offset bench in ``signoff run``, and blk_cmff at the crossings (``doc/crossings.md``, 5.96 to 12.66 uA out of each pin at its worst code).
   * - G3
     - The integrator's DC gain at m = 1/2 is 15.0 at ff_hot and 13.2 at ff, 1.08 V, 105 C, where the full-scale passband gain read 2.13 dB against 2.92 dB small-signal, so any change that lowers node A has about 0.2 dB of margin there.
     - moderate
     - Any change that lowers node A keeps the full-scale passband gain at 2.0 dB or more at every corner and crossing. The code law of G1 leaves code 15 where it was: the passband gain reads 2.26 dB at its lowest corner (ss_hot) and 2.124 dB at its lowest crossings (x_ff_low and x_ff_wcs), and the DC gain at m = 1/2 is 14.96 at ff_hot and 13.16 at those crossings.
     - Existing: lowpass ``gain_db`` at the four corners (``signoff run`` on f956c94) and at the crossings (``make crossings`` on 9620691, the same circuit).
   * - G4
     - The array was common-centroid only for the binary groups of weight 2, 4 and 8. The codeb0 unit was single in each half, so half P's sat above the array centre and half N's below it (7.1 um and 5.3 um off), and a linear gradient across the array became an offset on every code with bit 0 set that no mismatch sample shows. The fixed units already had two places about the centre each since the code law moved.
     - moderate
     - The codeb0 unit of each half is split into two half units (16u/1u of 4 fingers each, drawn as full units with four dummy fingers, so that every slot looks the same) at the four centre slots, P at upper left and lower right, N at upper right and lower left. The fixed units stay two full units a half, already about the centre. Every group of each half now has its centroid on the array centre, within 0.005 um.
     - Existing: the centroid offsets that ``layout/hq_int.py`` prints for every group when ``make layout`` runs, and LVS of ``hq_int.toml`` in ``.ci/run`` on a fresh clone of 79655b7.
   * - G5
     - ``doc/hq_int_layout.md`` gave SIGNOFF PASS for the core's run while ``signoff run signoff/hq_int.toml`` on the same design was SIGNOFF OPEN, with int_dc_gain_half missed.
     - minor
     - Every layout page gives the verdict of the run that its figures come from and names that run: hq_int, hq_cmff, hq_dynbias, hq_bias and the macro each have a page with its results table.
     - Existing: reading ``doc/hq_int_layout.md``, ``doc/hq_cmff_layout.md``, ``doc/hq_dynbias_layout.md``, ``doc/hq_bias_layout.md`` and ``doc/hibquad_layout.md`` against ``.ci/run`` on a fresh clone of 79655b7.
   * - Q1
     - None of the plan's offset levers reaches 2.4 uA alone, and HD2 rose twice as fast as the offset between samples, so a second mechanism was at work.
     - serious
     - The HD2 mechanism was found first: DC currents and threshold offsets injected one device at a time at 1 sigma, on the schematic at tt (``doc/notes/code0-offset-sources.md``). Every offset that lands on node A1 or A2 is nulled by the loop, which pulls integrator 2's mirror halves apart, and near weak inversion the two halves then have different gm; a pure DC shift at the output makes no HD2. Cancelling the worst extracted sample's offset by an input DC took its HD2 from -36.5 to -53.8 dBc. THD is budgeted directly (worst of 8 at most -37.5 dBc), and the lever taken is the inversion level at code 0 (G1), not gate area. The offset sigma is printed against 2.4 uA as a stretch row.
     - Existing: the per-source table (``benches/analysis/offset_sources.py`` on f8a60ae, with its tests), ``thd0_mismatch`` and the offset bench.
   * - Q2
     - The benches typed the code-0 bias in (6 uA peaks in thd.sp and wakeup.sp, the wake-up post step's expected output, ``ib=12u`` in step.sp, 12e-6 in the model), so a new code law would have run the THD bench at 53% of full scale and passed on the wrong case.
     - moderate
     - One parameter, ``ib0`` in ``benches/bias.sp`` (f8a60ae), from which every bench amplitude, the wake-up bench's expected output and the model's bias follow, and which the code law changed together with the circuit in one commit (909ca8a). The THD bench drives exactly half the code-0 bias.
     - Existing: ``tests/test_bias_law.py`` (the law read from ``benches/bias.sp`` and by the model) and ``tests/test_decks.py`` (the thd, wakeup, lowpass and noise benches on stand-in blocks under another law, and the wake-up post step with a stale typed-in amplitude, which fails); ``thd0`` and ``wake0`` at every corner.
   * - Q3
     - The flat macro cannot pass LVS against ``ip/hibquad.sp`` as it is: the leaves' subcircuits and the wire loads have nothing to match, and the leaves' port labels survive flattening, so hq_int's "ap" would join inp to ap2.
     - serious
     - The macro's LVS schematic, ``build/lvs/hibquad.sp``, is written by ``layout/lvs_netlist.py`` (``make macro``) from the top level of ``ip/hibquad.sp`` with no wire loads, followed by the four leaves. ``layout/hibquad.py`` places copies of the leaves that carry no text, and labels only the macro's own pins. ``signoff extract signoff/hibquad_macro.toml hibquad`` was read before the configuration landed: every top-level net has its schematic name and every inner net its instance's (xint1_bp), and no leaf label names a net.
     - Existing: LVS of ``hibquad_macro.toml`` in ``.ci/run`` on a fresh clone of 79655b7 (SIGNOFF PASS).
   * - Q4
     - Top-level wire loads no lower than the flat net's capacitance count each leaf's own node-A wiring twice, which would take fc15 at ss_hot from 30.5 to about 29.5 MHz.
     - moderate
     - The wire loads of ``ip/hibquad.sp`` are each net's routing share, the flat macro's capacitance less what the leaves' own extractions hold on it, with a pair's mutual capacitance counted twice (``layout/wire_loads.py``, with its tests; the table is in ``doc/notes/macro-first-cut.md``). fc15 at ss_hot reads 29.99 MHz from ``hibquad.toml`` with all four leaves extracted and 30.02 MHz from the flat macro, 0.09% apart.
     - Existing: fc15 at ss_hot of both configurations in ``.ci/run`` on a fresh clone of 79655b7 (29.99 and 30.02 MHz).
   * - Q5
     - Neither third-order tap assignment with today's core meets the rows: about 8 mW at tt, or a -3 dB point of 23.0 MHz at ss_hot with the biquad at 1.4 times full scale, or 15% step overshoot.
     - serious
     - The third-order version is planned with the model first (a core variant with a 1 : 1 tap pair or a third tap, and a current cut) before it is built.
     - Existing: the model's table of 648 points (``make design-point``, ``doc/notes/hibquad3-design-point.md``), which chose g = 1.6 with an output tap of 1.8, and hibquad3 built on that point and run by ``signoff run signoff/hibquad3.toml`` in ``.ci/run`` (S4).
   * - K1
     - The output offset at code 0 has a sigma of 7.75 uA over 16 samples at tt (24% of the 32 uA full-scale differential output, -19.5 uA in the worst of 32), up from 4.9 uA before the code law moved, because gm at code 0 doubled. For a DC-coupled video path it is a black level that moves with the code.
     - moderate (no row)
     - Kept and stated: the datasheet gives the offset at codes 0 and 15 and its spread over 32 samples, and the stretch row offset0_sigma stands in ``signoff/pending`` with its figure (7.29 uA over 16 samples, ``make record-spread`` on 2fb3882). Halving it takes about four times the gate area of the mirror family (``doc/notes/code0-offset-sources.md``). The offset trim is planned as a mode of hibquad3 after its cutoff lock.
     - Existing: the offset bench at every corner in ``signoff run``, ``make record-spread`` (``doc/records/spread.md``) and ``make record-mismatch`` (``doc/records/distortion.md``, 32 samples).
   * - K2
     - THD under mismatch held its 8 locked samples at tt, but the same 8 seeds at ss_hot, where THD at code 0 is weakest, gave -35.90 dBc in sample 6: the limit holds at every corner and the locked row looked only at tt.
     - serious
     - The locked row thd0_mismatch of both filters runs its 8 samples at tt and ss_hot. In hibquad it is not mended: the worst of 8 reads -34.78 dBc at ss_hot and -37.13 dBc at tt, both in sample 3 (``signoff run`` in ``.ci/run`` on 9aaf182, every leaf extracted), and 2 of 32 samples are over the limit at ss_hot (``signoff sim signoff/hibquad.toml thd --corner tt,ss_hot --samples 32`` on c8b2a07). Three attempts are recorded (the mirror family on 2u/0.3u and 3u/0.3u fingers, and the code law (2 + code) x 192/17 uA), two floor attempts on copies of the extracted core, and a control that carries no current and moved the worst sample as much as the floors did (``doc/notes/thd-under-mismatch.md``), so the row stands in ``signoff/pending``. hibquad3's point was judged at both corners (``doc/notes/hibquad3-design-point.md``): its floor of 2.5 units holds the limit, -39.51 dBc at tt and -36.53 dBc at ss_hot in the worst of 8 (``signoff run signoff/hibquad3.toml`` on c8b2a07), 0.97 dB short of the -37.5 dBc budget at ss_hot, which its stretch row thd0_mismatch_budget prints.
     - Existing: thd0_mismatch at tt and ss_hot in ``signoff run`` of both configurations.
   * - K3
     - CI cost 185 CPU-minutes, about 95 minutes on a 2-core machine against CI's 120-minute limit, before the macro and hibquad3 added theirs.
     - serious
     - ``.ci/run`` prints its wall time and its CPU time (user plus sys), and ``make signoff`` the wall time of each configuration; the budget is 200 CPU-minutes. The levers of S5 were taken, each measured in ``doc/notes/ci-time.md``.
     - Existing: ``.ci/run`` on a fresh clone of 9aaf182 with hibquad3's configuration in it: 21 minutes wall and 137 CPU-minutes on 8 cores.
   * - K4
     - int_dc_gain_half stood pending through seven recorded attempts with its analysis, without out_of_reach, so the core could never stand at a release.
     - minor
     - The three closest attempts stand as ``out_of_reach`` in ``signoff/hq_int.toml`` (mirror family on 3u/0.3u fingers 14.8, cascode fingers of 12u and 16u 16.5 and 16.6, mirror 2.4u with 12u cascodes 17.4 but fc15 over the rejection budget; ``doc/notes/resized-mirror-family.md``), so the row stays printed as unmet with its best figure.
     - Existing: ``signoff run signoff/hq_int.toml`` (SIGNOFF OPEN, int_dc_gain_half 14.93 at ff_hot).
   * - K5
     - With the output pins 0.15 V below vdd/2 the gain at code 15 fell from 2.5 to 1.98 dB at 1.08 V and 105 C, and no document gave the output voltage range over which the gain holds.
     - moderate
     - Both datasheets give the output compliance, the range of the pins' level over which the gain at code 15 stays within 0.5 dB of its value at vdd/2, at ss_hot and the low-supply hot crossings: about 0.35 to 0.83 V for hibquad and 0.32 to 0.86 V for hibquad3 at 1.08 V and 105 C.
     - Existing: ``make compliance`` (``benches/compliance.sp`` and ``benches/hibquad3/compliance.sp``, on b7c31cc and 126f8cf).
   * - K6
     - The datasheet gave the design I_B as the bias carried, and said abutted macros cascade.
     - minor
     - It names the design value, and the code-0 input level below the output range at 105 C.
     - None: documents only.
   * - S1 (lock)
     - The calibration oscillator as planned could not settle: negative damping made of taps that saturate like every other tap stays negative until the nodes clip, and a symmetric netlist with noiseless devices never starts; a cross-coupled pair of the taps' own range never settles at low codes.
     - serious
     - int1's 3-finger damping pair is swapped by hq_xbar in calibration (damping +0.2), a comparator on A1 (hq_cmp) steers about I_B(code)/50 into A1 in phase with its voltage, and a kick starts it. The oscillation settles at m = 0.09 to 0.14 and starts within 0.37 us at codes 0, 7 and 15 at every corner, but f_osc lies 4.5 to 5.4% under w0 (the comparator's delay is about 1 ns, not 0.3 ns), so the lock's target count is taken from the measured fc/f_osc. A kick of 83 ns left the loop latched at ff_hot, because a steady relay current leaves a steady voltage of its own sign on A1; the kick is now one clk cycle (``doc/notes/hibquad3-oscillator.md``, ``doc/notes/hibquad3-lock-latch.md``).
     - Existing: the oscillation bench (``osc``, at the four corners in ``make osc-table``, ``benches/osc.toml``), and the lock bench at every corner in ``make record-lock`` on ab9cb24. The latch state is still there; leaving it is not built.
   * - S2
     - No 4-bit search holds the lock rows: the cutoff steps by about 0.6/(code + 2), up to 21% between codes 1 and 2.
     - serious
     - A 4-bit trim of I_u (hq_trim, 2% of current a step, trim 8 outside calibration); hq_cal searches the code with the trim at 8, then the trim, and holds the nearer of the last two counts.
     - Existing: ``make record-lock`` on ab9cb24: err24_pct 0.31% (tt), 3.24% (ss_cold), 1.28% (ss_hot), 0.71% (ff_hot), err16_pct 0.24% at tt, inside the 5% row; the 2% stretch is missed at ss_cold. Not in CI, for its CPU time (``signoff/pending``).
   * - S3
     - A window of clk cycles counts the divided oscillation only about 24 times in 4 us, so one count is 4 to 6%.
     - serious
     - Reciprocal counting in hq_cal: clk cycles over 4 divided periods in the code search and 10 in the trim search, about 81 counts at lock, so one count is 1.3%.
     - Existing: ``make logic`` (failures 0 at the four corners of the table, worst cutoff error 3.68%, calibrations at most 18.35 us), and the calibration times of ``make record-lock``, 12.5 to 12.8 us at 48 MHz and 18.0 us at 32 MHz, inside the 20 us budget.
   * - S4
     - The power estimate left out the CMFF sense pairs and the replica: from the built netlists the biquad draws 22 I_B and hibquad3 38 I_B, about 9.9 mW, and holding 7 mW by I_B alone costs dynamic range and the code-0 inversion level.
     - serious
     - The model closed power, dr15, fc15, fc ratio, overshoot and rejection together over 648 points before the circuit changed, with power counted block by block from the built netlists (``benches/model/power_groups.sp``). The sense pairs went from 3 fingers a side to 1 first; I_u then fell to 8 uA (seven trim fingers on vbp), and hq_int3's floor of 2.5 units gave the code-0 current back for THD under mismatch at the cost of fc ratio. The table, the three THD attempts and the chosen point are in ``doc/notes/hibquad3-design-point.md``.
     - Existing: ``make design-point`` (``doc/records/hibquad3-design-points.csv``); power, dr15, fc_ratio and thd0_mismatch of ``signoff run signoff/hibquad3.toml`` in ``.ci/run`` (6.66 mW at tt on c8b2a07).
   * - S5
     - CI could not hold hibquad3: 185 CPU-minutes before it, hibquad3's benches adding about 150, so about 4.5 hours on a 2-core machine.
     - serious
     - The levers in order, each measured in ``doc/notes/ci-time.md``: wider array fingers (8u/1u, hq_int's extraction from 634 to 394 devices, a filter bench from 1,633 to 1,042, lowpass at tt from 8.50 to 4.27 CPU-minutes), lowpass, step and wakeup shortened and checked once against their longer decks, the four 16-sample stretch rows moved to ``make record-spread`` (about 60 CPU-minutes), and hibquad3's variants simulated from their schematics. The two planted faults of hibquad already run the row's own bench (wakeup and model).
     - Existing: ``.ci/run`` on a fresh clone of 9aaf182 with hibquad3's configuration in it: 21 minutes wall and 137 CPU-minutes on 8 cores.
