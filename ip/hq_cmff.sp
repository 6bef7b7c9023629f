.subckt hq_cmff ap an vbi oap oan obp obn pdb vdd vss

* SENSE PAIR
* 3 of the unit's 2u/0.3u fingers each, so the pair carries 1.2 I_B
* 6u cascode fingers balance the sense pair's margin against the cascode's under the PMOS diode
xsp sp ap vss vss sg13_lv_nmos w=6u l=0.3u ng=3
xscp cm vbi sp vss sg13_lv_nmos w=18u l=0.5u ng=3
xsn sn an vss vss sg13_lv_nmos w=6u l=0.3u ng=3
xscn cm vbi sn vss sg13_lv_nmos w=18u l=0.5u ng=3

* PMOS MIRROR
* 6 fingers in the diode, 5 and 7 at the outputs: I_B into tap a, 1.4 I_B into tap b
* 10u/2u fingers: a quarter of the old W/L halves their thermal noise into
* node A, with the same gate area for flicker noise
xpd cm cm vdd vdd sg13_lv_pmos w=60u l=2u ng=6
xpap oap cm vdd vdd sg13_lv_pmos w=50u l=2u ng=5
xpan oan cm vdd vdd sg13_lv_pmos w=50u l=2u ng=5
xpbp obp cm vdd vdd sg13_lv_pmos w=70u l=2u ng=7
xpbn obn cm vdd vdd sg13_lv_pmos w=70u l=2u ng=7

* POWER-DOWN PULL-UP
xpu cm pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends hq_cmff
