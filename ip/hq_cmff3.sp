.subckt hq_cmff3 ap an vbi oap oan obp obn pdb vdd vss
+ sense=3 diode=6 out_a=5 out_b=7

* SENSE PAIR
* unit 2u/0.3u fingers under 6u/0.5u cascode fingers, as in hq_cmff
xsp sp ap vss vss sg13_lv_nmos w={2u*sense} l=0.3u ng={sense}
xscp cm vbi sp vss sg13_lv_nmos w={6u*sense} l=0.5u ng={sense}
xsn sn an vss vss sg13_lv_nmos w={2u*sense} l=0.3u ng={sense}
xscn cm vbi sn vss sg13_lv_nmos w={6u*sense} l=0.5u ng={sense}

* PMOS MIRROR
* 14u/1.4u fingers as in hq_cmff. The diode takes twice the sense fingers, so every
* output finger carries I_B/5 and an output of n fingers matches a tap of n fingers
xpd cm cm vdd vdd sg13_lv_pmos w={14u*diode} l=1.4u ng={diode}
xpap oap cm vdd vdd sg13_lv_pmos w={14u*out_a} l=1.4u ng={out_a}
xpan oan cm vdd vdd sg13_lv_pmos w={14u*out_a} l=1.4u ng={out_a}
xpbp obp cm vdd vdd sg13_lv_pmos w={14u*out_b} l=1.4u ng={out_b}
xpbn obn cm vdd vdd sg13_lv_pmos w={14u*out_b} l=1.4u ng={out_b}

* POWER-DOWN PULL-UP
xpu cm pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends hq_cmff3
