# Cascode window at low codes, ff_hot

At ff_hot node A sits at 0.33 V at code 0, while M1 and its cascode together need about 0.33 V of V_DSAT by the model's own figure. The window between the two edges is therefore closed at codes 0 to 2, and with the replica floor current (24 uA) V_BI is placed on the lower side of it. `blk_dynbias` reads an upper-edge margin of -74 mV at code 0, and `blk_int` shows the cost as an integrator DC gain of 21 at code 0 against 96 at tt.

In weak inversion a device is saturated a few kT/q above its source, so the model's V_DSAT overstates the loss, and the filter rows at ff_hot still hold. This was the first cut.

With the replica on 2 x I_B(code) and no floor (resized-mirror-family.md) V_BI follows the mirror's density, and the integrator DC gain at ff_hot, m = 0 is 34 or more at every code. The 0.3 um mirror keeps node A at 0.24 V at code 0, so the V_DSAT window there is still closed (-20 and -35 mV), and at m = 1/2 the DC gain falls to 15.0 at code 15, listed in signoff/pending.
