.subckt hq_bias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss

* REFERENCE MIRROR
* 4u/1u at 12 uA, 8 fingers out: 96 uA into the vbp diode
xni iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1
xno vbp iref vss vss sg13_lv_nmos w=32u l=1u ng=8

* VBP DIODE
* 17 fingers of the array's 8u/1u at 96 uA: 17/4 array units, so a unit carries
* 2 I_u = 2 x 192/17 uA and I_B(15) = 17 I_u stays at 192 uA. The finger is the
* array's own, so the ratio holds through narrow-width effects
xpb vbp vbp vdd vdd sg13_lv_pmos w=136u l=1u ng=17

* POWER-DOWN PULLS
xpu vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd iref pd vss vss sg13_lv_nmos w=2u l=0.13u

* POWER-DOWN INVERTER
xipn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u
xipp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u

* SWITCH DRIVERS
* codeb = not (code and pdb), so every array switch opens in power-down and
* stacks on its off current source, which cuts the leakage into the clamped nodes
xd0a codeb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd0b codeb0 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xd0c codeb0 code0 n0 vss sg13_lv_nmos w=2u l=0.13u
xd0d n0 pdb vss vss sg13_lv_nmos w=2u l=0.13u
xd1a codeb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1b codeb1 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1c codeb1 code1 n1 vss sg13_lv_nmos w=2u l=0.13u
xd1d n1 pdb vss vss sg13_lv_nmos w=2u l=0.13u
xd2a codeb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2b codeb2 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2c codeb2 code2 n2 vss sg13_lv_nmos w=2u l=0.13u
xd2d n2 pdb vss vss sg13_lv_nmos w=2u l=0.13u
xd3a codeb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd3b codeb3 pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xd3c codeb3 code3 n3 vss sg13_lv_nmos w=2u l=0.13u
xd3d n3 pdb vss vss sg13_lv_nmos w=2u l=0.13u
.ends hq_bias
