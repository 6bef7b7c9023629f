.subckt hq_cmp ap an calm kick vbp codeb0 codeb1 codeb2 codeb3 osc vdd vss

* INPUT PAIR
* two unit fingers of the mirror family on each node A1, so the pair copies 2/5 of I_B(code)
* and its speed follows the code. No tail: node A1 sets the pair's common mode
xinp d1p ap vss vss sg13_lv_nmos w=4u l=0.3u ng=2
xinn d1n an vss vss sg13_lv_nmos w=4u l=0.3u ng=2

* ENABLE CASCODES
* gate on calm, so the whole comparator draws nothing when calm = 0. The cascode also keeps
* the load swing off the input's gate-drain capacitance
xenp o1n calm d1p vss sg13_lv_nmos w=4u l=0.13u
xenn o1p calm d1n vss sg13_lv_nmos w=4u l=0.13u

* FIRST LOAD
* diode beside a cross-coupled pair of half its width: gain of two over the diode alone,
* and a loop gain of one half, so it never latches. ap above an pulls o1n down
xl1dp o1p o1p vdd vdd sg13_lv_pmos w=4u l=0.13u
xl1dn o1n o1n vdd vdd sg13_lv_pmos w=4u l=0.13u
xl1xp o1p o1n vdd vdd sg13_lv_pmos w=2u l=0.13u
xl1xn o1n o1p vdd vdd sg13_lv_pmos w=2u l=0.13u

* SECOND STAGE
* PMOS copies of the first load at twice its diode's current, into NMOS diodes with a
* cross-coupled pair of half their width
xs2p o2p o1n vdd vdd sg13_lv_pmos w=8u l=0.13u
xs2n o2n o1p vdd vdd sg13_lv_pmos w=8u l=0.13u
xl2dp o2p o2p vss vss sg13_lv_nmos w=2u l=0.13u
xl2dn o2n o2n vss vss sg13_lv_nmos w=2u l=0.13u
xl2xp o2p o2n vss vss sg13_lv_nmos w=1u l=0.13u
xl2xn o2n o2p vss vss sg13_lv_nmos w=1u l=0.13u

* DECISION NODE
* o2p's copy through a PMOS mirror against o2n's copy, so x is high while ap is above an.
* This high-impedance node sets most of the delay: on stand-in nodes A driven at 40 MHz and
* m = 0.13, a crossing reaches osc 1.05 ns later rising and 0.84 ns falling at tt, code 15,
* and 2.0 ns rising at ss_cold, against the 0.3 ns budget
xs3n m3 o2p vss vss sg13_lv_nmos w=4u l=0.13u
xs3m m3 m3 vdd vdd sg13_lv_pmos w=8u l=0.13u
xs3o x m3 vdd vdd sg13_lv_pmos w=8u l=0.13u
xs3p x o2n vss vss sg13_lv_nmos w=4u l=0.13u
xs3z x calmb vss vss sg13_lv_nmos w=1u l=0.13u       ; pulls the otherwise floating x low when off

* OUTPUT
* q follows x, osc is held low outside calibration
xcalbn calmb calm vss vss sg13_lv_nmos w=1u l=0.13u
xcalbp calmb calm vdd vdd sg13_lv_pmos w=2u l=0.13u
xqin qb x vss vss sg13_lv_nmos w=2u l=0.13u
xqip qb x vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn q qb vss vss sg13_lv_nmos w=2u l=0.13u
xqp q qb vdd vdd sg13_lv_pmos w=4u l=0.13u
xon1 ob q ob1 vss sg13_lv_nmos w=2u l=0.13u          ; ob = not (q and calm)
xon2 ob1 calm vss vss sg13_lv_nmos w=2u l=0.13u
xop1 ob q vdd vdd sg13_lv_pmos w=2u l=0.13u
xop2 ob calm vdd vdd sg13_lv_pmos w=2u l=0.13u
xoin osc ob vss vss sg13_lv_nmos w=2u l=0.13u
xoip osc ob vdd vdd sg13_lv_pmos w=4u l=0.13u

* RELAY DRIVE
* up = calm and (q or kick) steers I_k into ap, dn = calm and not (q or kick) into an, and
* calm = 0 opens both. kick forces the first half-cycle, so a symmetric netlist starts
xr1n1 t1 q vss vss sg13_lv_nmos w=1u l=0.13u         ; t1 = not (q or kick)
xr1n2 t1 kick vss vss sg13_lv_nmos w=1u l=0.13u
xr1p1 t1a q vdd vdd sg13_lv_pmos w=4u l=0.13u
xr1p2 t1 kick t1a vdd sg13_lv_pmos w=4u l=0.13u
xr2n t2 t1 vss vss sg13_lv_nmos w=1u l=0.13u          ; t2 = q or kick
xr2p t2 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp1 gp t2 gpa vss sg13_lv_nmos w=2u l=0.13u          ; gp = not (t2 and calm)
xgp2 gpa calm vss vss sg13_lv_nmos w=2u l=0.13u
xgp3 gp t2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp4 gp calm vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn1 gn t1 gna vss sg13_lv_nmos w=2u l=0.13u          ; gn = not (t1 and calm)
xgn2 gna calm vss vss sg13_lv_nmos w=2u l=0.13u
xgn3 gn t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn4 gn calm vdd vdd sg13_lv_pmos w=2u l=0.13u

* RELAY CURRENT
* I_k about I_B(code)/50: 0.5u/1.8u fingers on vbp, two fingers an I_u of I_B, 2.5 I_u fixed
* and the code bits on codeb like the array. 1.8u rather than the 3u that the W/L ratio gives,
* because the narrow fingers carry less than their ratio (m was 0.078 at 3u). The steering
* pair opens in power-down and outside calibration, so the sources carry nothing
xkf tail vbp vdd vdd sg13_lv_pmos w=2.5u l=1.8u ng=5
xk0 k0 vbp vdd vdd sg13_lv_pmos w=1u l=1.8u ng=2
xk1 k1 vbp vdd vdd sg13_lv_pmos w=2u l=1.8u ng=4
xk2 k2 vbp vdd vdd sg13_lv_pmos w=4u l=1.8u ng=8
xk3 k3 vbp vdd vdd sg13_lv_pmos w=8u l=1.8u ng=16
xkw0 tail codeb0 k0 vdd sg13_lv_pmos w=1u l=0.13u
xkw1 tail codeb1 k1 vdd sg13_lv_pmos w=1u l=0.13u
xkw2 tail codeb2 k2 vdd sg13_lv_pmos w=1u l=0.13u
xkw3 tail codeb3 k3 vdd sg13_lv_pmos w=1u l=0.13u

* KICK
* a fixed half finger, about 2 uA into ap only while kick is high: 20 ns of it leaves some
* 6 mV on node A1, above the comparator's offset and near the final swing at code 0, where
* 20 ns of I_k alone left 1.8 mV and the relay never toggled. The switch on an carries
* nothing and keeps the two nodes' loads equal
xkk kk vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xkkp ap kickb kk vdd sg13_lv_pmos w=1u l=0.13u
xkkn an vdd kk vdd sg13_lv_pmos w=1u l=0.13u
xkbn kickb kick vss vss sg13_lv_nmos w=1u l=0.13u
xkbp kickb kick vdd vdd sg13_lv_pmos w=2u l=0.13u

* STEERING PAIR
xstp ap gp tail vdd sg13_lv_pmos w=2u l=0.13u
xstn an gn tail vdd sg13_lv_pmos w=2u l=0.13u

.ends hq_cmp
