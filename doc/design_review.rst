Design review
=============

The architecture was reviewed before any circuit existed. Each finding below is a failing case worked through by hand, with the fix that went into the plan and the bench or run that now covers it. "Existing" means the run is in the repository and was run on the current design; "to come" means it is not built yet and stands in ``signoff/pending``. Rows R1 to R13 come from the first review, S1 from a second reading of the plan, F1 to F5 from a review of the first cut's runs, P1 to P5 from a review of the plan for the drawn core and the model, and D1 to D4 from a review of the replica change, which had simulations of its own. Figures per corner are in the results table of the README.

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
     - Existing: the noise bench prints the output noise power grouped into A1, A2, output, bias and bench (``noise_*_pct``) at every corner. At tt A2 carries 58%, A1 33%, the output 9%.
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
     - vbp diode at 8 x iref (96 uA). The replica carries 2 x I_B(code), 24 uA at code 0, in place of the first cut's separate 24 uA floor (F2). vbp carries about 23 pF of array gates (0.25 pF a unit, from an AC run of one 32u/1u device), over the 5 pF budget, and the wake-up bench is what covers it.
     - Existing: wakeup bench at every corner, with vbp, vbi and both input nodes saved.
   * - R5
     - A macro that never wakes has a flat output that meets a 1% band at once.
     - moderate
     - ``benches/post/wakeup.py`` accepts no settling unless the final output is within 1 dB of H(0) times the input. Such a macro has not woken within the run, and the script gives the whole run after release (5000 ns) as ``t_wake_ns``, so the row fails with a figure rather than voiding the run, which sign-off would not count as a caught fault.
     - Existing: tests of the script with a dead, a doubled and an inverted output, and the planted fault ``tests/faults/dynbias_pd_from_pdb.patch`` (dynamic bias powered down by pdb, vbi held at vss), which fails wake0 at every corner.
   * - R6
     - Uncascoded PMOS current on node A with a short L drops the integrator DC gain to about 7 at ss_hot.
     - serious
     - Array units 32u/1u, CMFF PMOS at L = 1 um.
     - Existing: ``blk_int`` prints ``dc_gain`` per code (36.8 at ss_hot, code 15) and the lowpass bench reads the passband gain at every corner.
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
     - Not fixed yet. With 10u/0.13u devices the current error is about 10% per sigma, and THD under mismatch reaches -22.7 dBc in the worst of 8 samples at tt.
     - Existing: ``thd0_mismatch`` (8 samples at tt), listed as unmet. To come: ac at code 0 with 16 samples at tt and ss_cold, and the model's spread record.
   * - R11
     - The ff_hot window at code 15 is narrow once V_DSAT comes from the real gm.
     - moderate
     - Mirror family at L = 0.13 um, cascodes with 8u fingers.
     - Existing: ``blk_dynbias`` at ff_hot. At code 15 the lower margin is 33 mV (budget 40) on the CMFF sense pair and the upper margin 59 mV. At codes 0 to 2 the upper margin is negative by the model's V_DSAT, and ``dc_gain0`` falls to 21.
   * - R12
     - Dynamic range at fast, -40 C, 1.32 V and the low-capacitance corner is about 1 dB worse than at any locked corner.
     - moderate
     - Run once at that crossing before the corners close.
     - Run once outside CI: ``signoff sim signoff/hibquad.toml noise --corner ff_hot --at temp=-40`` gave 50.2 dB, above the 49.6 dB of ff_hot at 105 C, so the crossing is not the worst case for this design.
   * - R13
     - fc0 near 5.7 MHz, and the rejection row needs fc15 of 47 MHz or less at tt.
     - minor
     - Budget set to 5 to 10 MHz at code 0 and at most 47 MHz at code 15.
     - Existing: ac at tt (5.79 and 40.1 MHz).
   * - S1
     - Only a configuration of kind models judges the filter, so a drawn hq_int with an LVS error, or wiring that pulls fc15 under 24 MHz at ss_hot, would pass, and fc15 is met on the schematic although its row reads "after extraction".
     - serious
     - hq_int gets a configuration of kind analog (DRC, LVS, extraction) when it is drawn, and both integrators of the filter benches then simulate its extracted netlist. Until then no fc15 figure counts for release.
     - To come: listed as ``hq_int_layout`` and ``hq_int_analog`` in ``signoff/pending``.
