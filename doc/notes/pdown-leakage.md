# Power-down current at ff_hot

The first cut drew 2.15 uA in power-down at ff_hot, against a budget of 1.5 uA and a limit of 3 uA. An operating point at pd = 1 showed almost 1 uA through the vbp pull-up, leaking through the 32u/1u mirror output whose gate (iref) is held near vss, and about 9 nA through each off array unit into the clamped node A.

We made the switch drivers NAND gates of code and pdb, so that every array switch opens in power-down and stacks on its off current source. That brought the pdown bench to 1.96 uA at ff_hot (schematic).

We also tried an NMOS switch on pdb in series with the vbp mirror output. It cut the current to 1.02 uA, but its drop lowered the mirror's V_DS, the bias current fell by about 3.5%, and THD at code 0, ss_hot moved from -36.7 to -35.4 dBc, over the limit. The switch was taken out again. The 1.5 uA budget is still missed, the 3 uA limit is met. After the resize the replica's full-size units leak a little more, and the pdown bench reads 2.10 uA at ff_hot on the schematic.
