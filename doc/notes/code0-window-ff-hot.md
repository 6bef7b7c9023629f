# Cascode window at low codes, ff_hot

At ff_hot node A sits at 0.33 V at code 0, while M1 and its cascode together need about 0.33 V of V_DSAT by the model's own figure. The window between the two edges is therefore closed at codes 0 to 2, and with the replica floor current (24 uA) V_BI is placed on the lower side of it. `blk_dynbias` reads an upper-edge margin of -74 mV at code 0, and `blk_int` shows the cost as an integrator DC gain of 21 at code 0 against 96 at tt.

In weak inversion a device is saturated a few kT/q above its source, so the model's V_DSAT overstates the loss, and the filter rows at ff_hot still hold. Not fixed yet.
