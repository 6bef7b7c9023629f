# V_BI too high in the first replica

The first hq_dynbias stack was a 4u/0.5u diode over a 2u/0.13u device with its gate at vbi. At tt it gave V_BI = 0.63 V at code 0 and 0.92 V at code 15. Every cascode on vbi then had only 9 to 13 mV between its V_DS and V_DSAT, while the mirror devices below them had 170 to 210 mV to spare, so the window was used from the wrong side.

The cause was the narrow replica diode. Its overdrive was more than twice that of the integrator cascodes, which put node B far above V_DSAT of M1.

We widened the replica diode to 40u/0.5u (10 fingers), the M2 replica to 6u/0.13u (3 fingers), and the integrator cascodes from 4u to 8u fingers so that they run closer to weak inversion. At code 15 the worst margins are now 62/154 mV at tt and 33/59 mV at ff_hot (lower/upper edge, `blk_dynbias`, schematic).

The resize later replaced this stack. The replica's M2 and M4 are now 5-finger copies of M1 (2u/0.3u fingers) and M3 (8u/0.5u fingers) at twice their current, and the floor current is gone (resized-mirror-family.md).
