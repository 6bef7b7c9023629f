.subckt hq_trim trim0 trim1 trim2 trim3 vbp vdd vss

* FIXED DIODE FINGERS
* 28u of the array's 1u-long finger beside hq_bias's 136u diode, half of the 56u that set
* I_u = 8 uA before the trim
xdf vbp vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3
xdh vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* SWITCHED DIODE FINGERS
* a 4u/1u half finger a step, drain on vbp, gate on vbp while its trim bit is low and on
* vdd while it is high, so trim = 8 adds 28u and gives back the 56u. Each step moves I_u by
* 4u/164u at mid-scale, 2% of current, and the law 192u/(17 + fingers) is monotonic
xd0 vbp g0 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xd1 vbp g1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xd2 vbp g2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xd3 vbp g3 vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* GATE SWITCHES
* The switch sits on the gate, where it carries no current: one in series with the drain
* dropped enough at ss_cold to pull the finger out of saturation. Transmission gates,
* because vbp sits mid-rail
xt0n g0 tb0 vbp vss sg13_lv_nmos w=1u l=0.13u
xt0p g0 trim0 vbp vdd sg13_lv_pmos w=1u l=0.13u
xu0 g0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt1n g1 tb1 vbp vss sg13_lv_nmos w=1u l=0.13u
xt1p g1 trim1 vbp vdd sg13_lv_pmos w=1u l=0.13u
xu1 g1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2n g2 tb2 vbp vss sg13_lv_nmos w=1u l=0.13u
xt2p g2 trim2 vbp vdd sg13_lv_pmos w=1u l=0.13u
xu2 g2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt3n g3 tb3 vbp vss sg13_lv_nmos w=1u l=0.13u
xt3p g3 trim3 vbp vdd sg13_lv_pmos w=1u l=0.13u
xu3 g3 tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* INVERTERS
xi0n tb0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u
xi0p tb0 trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1n tb1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u
xi1p tb1 trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n tb2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p tb2 trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n tb3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u
xi3p tb3 trim3 vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends hq_trim
