.subckt hq_bias iref pd code0 code1 code2 code3 vbp codeb0 codeb1 codeb2 codeb3 pdb vdd vss

* REFERENCE MIRROR
* 4u/1u at 12 uA, 8 fingers out: 96 uA into the vbp diode
xni iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1
xno vbp iref vss vss sg13_lv_nmos w=32u l=1u ng=8

* VBP DIODE
* four array units at 24 uA each, so vbp slews its 20 pF load in about 100 ns
xpb vbp vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=32

* POWER-DOWN PULLS
xpu vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd iref pd vss vss sg13_lv_nmos w=2u l=0.13u

* INVERTERS
xipn pdb pd vss vss sg13_lv_nmos w=1u l=0.13u
xipp pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xi0n codeb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u
xi0p codeb0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1n codeb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u
xi1p codeb1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n codeb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p codeb2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n codeb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u
xi3p codeb3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends hq_bias
