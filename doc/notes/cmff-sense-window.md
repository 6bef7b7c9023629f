# CMFF sense cascode out of its window at ss_hot

Moving the CMFF PMOS mirror from L = 0.5 um to 1 um (for noise, see dr15-at-tt.md) raised the V_SG of its diode. The sense cascodes drain into that diode, and at ss_hot, code 15 their upper-edge margin went to -16 mV.

Narrowing the sense cascodes to 4u fingers fixed the cascode but took the sense devices below their own edge at ff_hot (-0.4 mV). We settled on 6u fingers (18u, 3 fingers): at code 15 the sense pair has 53 mV at ss_hot and 33 mV at ff_hot, and the sense cascode 5 mV at ss_hot (`blk_dynbias`, schematic). The 33 mV at ff_hot is under the 40 mV budget and stays open.

After the resize (sense devices on 2u/0.3u fingers, PMOS mirror on 14u/1.4u fingers) the sense cascodes sit 67 to 71 mV below their edge at ss_hot, code 15, on the schematic, and the tap-a pair keeps -20.8 uA of its bias there (-19.8 uA before). Longer PMOS fingers (10u/2u) made both worse, so 14u/1.4u was kept as the balance against noise. This stays open with no row of its own, because every filter row at ss_hot holds.
