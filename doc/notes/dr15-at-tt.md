# Dynamic range under 50 dB at tt

The first complete filter gave 49.96 dB at tt. The noise summary showed the CMFF PMOS outputs at L = 0.5 um as the largest single contributors (27% of the output noise power together) and the 0.13 um NMOS mirror family next, two thirds of it flicker noise.

We moved the CMFF PMOS mirror to L = 1 um with the same W, which lowered both its flicker noise and its gm, and gave 50.29 dB. Halving W as well gave 50.45 dB but closed the sense cascode's window (see cmff-sense-window.md), so W was kept. With the sense cascode fix the noise bench reads 50.36 dB at tt and 49.57 dB at ff_hot (schematic). ff_hot stays unmet and listed.

The resize moved the mirror family to 0.3 um and the CMFF PMOS mirror to 14u/1.4u fingers, which lowered the flicker noise of the first and the thermal noise of the second. dr15 is now 50.9 dB at ff_hot and 51.4 dB at tt on the schematic (resized-mirror-family.md), and the row holds at every corner.
