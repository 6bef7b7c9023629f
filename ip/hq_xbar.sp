.subckt hq_xbar obp obn ap an calm vdd vss

* SWITCHES
* NMOS in series above the tap's cascode, which holds the current. A tap sinks, so the
* switch's source is the cascode side and its gate drive grows as that node falls: the
* drop settles where it passes the current, and the cascode keeps at least 0.1 V of margin at
* code 15 and full scale at every corner. A PMOS here sat at its threshold on node A1 and
* passed a fifth of the tap's current. Straight with calm = 0, swapped with calm = 1
xsp ap calmb obp vss sg13_lv_nmos w=8u l=0.13u
xsn an calmb obn vss sg13_lv_nmos w=8u l=0.13u
xxp an calm obp vss sg13_lv_nmos w=8u l=0.13u
xxn ap calm obn vss sg13_lv_nmos w=8u l=0.13u

* INVERTER
xin calmb calm vss vss sg13_lv_nmos w=1u l=0.13u
xip calmb calm vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends hq_xbar
