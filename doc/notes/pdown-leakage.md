# Power-down current at ff_hot

The first cut drew 2.15 uA in power-down at ff_hot, against a budget of 1.5 uA and a limit of 3 uA. An operating point at pd = 1 showed almost 1 uA through the vbp pull-up. iref is held near vss in power-down, but the 32u/1u mirror output that sinks the vbp diode current still leaked that much from the pulled-up vbp at 105 C.

We put an NMOS switch on pdb (8u/0.13u) between vbp and the mirror output, so that two off devices stack, and made the switch drivers NAND gates of code and pdb, so that every array switch also opens in power-down. The pdown bench now reads 1.02 uA at ff_hot (schematic). The extra switch delays the fall of vbp at release, and wake-up at tt grew from 358 ns to 420 ns.
