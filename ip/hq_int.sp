.subckt hq_int ap an oap oan obp obn vbp vbi codeb0 codeb1 codeb2 codeb3 pd vdd vss

* MIRROR FAMILY, HALF P
* 5 x 2u at 0.3u: gm 1.7 mS at 192 uA (tt), overdrive 2I/gm = 0.22 V
* L = 0.3u for matching at code 0. At 0.13u the 2 nm length spread alone moved
* the threshold by 2.3 mV, so 3 um2 of gate now gives about 5% current error a sigma
xm1p bp ap vss vss sg13_lv_nmos w=10u l=0.3u ng=5
xm3p ap vbi bp vss sg13_lv_nmos w=40u l=0.5u ng=5       ; 8u fingers keep the cascode near weak inversion, for the window
xmxp xp an vss vss sg13_lv_nmos w=10u l=0.3u ng=5      ; cross device, cancels M1 in differential mode
xmxcp ap vbi xp vss sg13_lv_nmos w=40u l=0.5u ng=5
xtap tap ap vss vss sg13_lv_nmos w=10u l=0.3u ng=5     ; tap a, weight 1
xtacp oap vbi tap vss sg13_lv_nmos w=40u l=0.5u ng=5
xtbp tbp ap vss vss sg13_lv_nmos w=14u l=0.3u ng=7     ; tap b, weight 7/5
xtbcp obp vbi tbp vss sg13_lv_nmos w=56u l=0.5u ng=7

* MIRROR FAMILY, HALF N
xm1n bn an vss vss sg13_lv_nmos w=10u l=0.3u ng=5
xm3n an vbi bn vss sg13_lv_nmos w=40u l=0.5u ng=5
xmxn xn ap vss vss sg13_lv_nmos w=10u l=0.3u ng=5
xmxcn an vbi xn vss sg13_lv_nmos w=40u l=0.5u ng=5
xtan tan an vss vss sg13_lv_nmos w=10u l=0.3u ng=5
xtacn oan vbi tan vss sg13_lv_nmos w=40u l=0.5u ng=5
xtbn tbn an vss vss sg13_lv_nmos w=14u l=0.3u ng=7
xtbcn obn vbi tbn vss sg13_lv_nmos w=56u l=0.5u ng=7

* INTEGRATION CAPACITOR
* two 1.31 pF MIMs in opposite directions, so both nodes see one bottom plate
* sized for 30 MHz at code 15, ss_hot, with the lower gm of the 0.3u mirror
xc1 ap an cap_cmim w=29.5u l=29.5u
xc2 an ap cap_cmim w=29.5u l=29.5u

* ARRAY, HALF P
* unit 2 I_u = 22.6 uA, 32u/1u: V_SD,sat 0.13 to 0.19 V, gds about 2 uS, vbp load 0.25 pF
* Every source on vbp (units, half units, replica units, vbp diode) is built from one
* 8u/1u finger, so narrow-width effects cancel in the ratio. 8u is the widest finger that
* divides both the half unit and the 136u diode, and it halves the extracted devices
* switch 8u/0.13u in one finger: 75 mV drop at code 15, ss_cold, 0.1 mV more than two
* Two fixed units, so I_B = (2 + code) I_u. The higher code-0 current lifts the mirror
* family out of weak inversion, where the node-A curvature turned offsets into HD2
xsfp sp0 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwfp ap pd sp0 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsfp2 sp0b vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwfp2 ap pd sp0b vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp1 sp1 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2        ; codeb0 in two half units, about the array centre
xwp1 ap codeb0 sp1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp1b sp1b vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xwp1b ap codeb0 sp1b vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp2 sp2 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp2 ap codeb1 sp2 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp3 sp3 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp3 ap codeb1 sp3 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp4 sp4 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp4 ap codeb2 sp4 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp5 sp5 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp5 ap codeb2 sp5 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp6 sp6 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp6 ap codeb2 sp6 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp7 sp7 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp7 ap codeb2 sp7 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp8 sp8 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp8 ap codeb3 sp8 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp9 sp9 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp9 ap codeb3 sp9 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp10 sp10 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp10 ap codeb3 sp10 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp11 sp11 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp11 ap codeb3 sp11 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp12 sp12 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp12 ap codeb3 sp12 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp13 sp13 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp13 ap codeb3 sp13 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp14 sp14 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp14 ap codeb3 sp14 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsp15 sp15 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwp15 ap codeb3 sp15 vdd sg13_lv_pmos w=8u l=0.13u ng=1

* ARRAY, HALF N
xsfn sn0 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwfn an pd sn0 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsfn2 sn0b vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwfn2 an pd sn0b vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn1 sn1 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xwn1 an codeb0 sn1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn1b sn1b vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xwn1b an codeb0 sn1b vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn2 sn2 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn2 an codeb1 sn2 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn3 sn3 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn3 an codeb1 sn3 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn4 sn4 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn4 an codeb2 sn4 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn5 sn5 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn5 an codeb2 sn5 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn6 sn6 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn6 an codeb2 sn6 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn7 sn7 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn7 an codeb2 sn7 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn8 sn8 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn8 an codeb3 sn8 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn9 sn9 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn9 an codeb3 sn9 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn10 sn10 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn10 an codeb3 sn10 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn11 sn11 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn11 an codeb3 sn11 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn12 sn12 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn12 an codeb3 sn12 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn13 sn13 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn13 an codeb3 sn13 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn14 sn14 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn14 an codeb3 sn14 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsn15 sn15 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwn15 an codeb3 sn15 vdd sg13_lv_pmos w=8u l=0.13u ng=1

* POWER-DOWN CLAMPS
xclp ap pd vss vss sg13_lv_nmos w=1u l=0.13u
xcln an pd vss vss sg13_lv_nmos w=1u l=0.13u

.ends hq_int
