.subckt hq_xbar obp obn ap an calm vdd vss

* SWITCHES
* NMOS in series above the tap's cascode, which holds the current. A tap sinks, so the
* switch's source is the cascode side and its gate drive grows as that node falls. At code 15
* with no signal the drop is 157 mV at ss_cold, where the cascode keeps 91 mV over V_DSAT, and
* 16 mV at ff_hot, where it puts the cascode 10 mV under V_DSAT (tap c's own margin there is
* 6 mV). Tap b then carries 0.746 of tap c at ss_cold against 0.75. A PMOS here sat at its
* threshold on node A1 and passed a fifth of the tap's current. Straight with calm = 0,
* swapped with calm = 1
xsp ap calmb obp vss sg13_lv_nmos w=8u l=0.13u
xsn an calmb obn vss sg13_lv_nmos w=8u l=0.13u
xxp an calm obp vss sg13_lv_nmos w=8u l=0.13u
xxn ap calm obn vss sg13_lv_nmos w=8u l=0.13u

* INVERTER
xin calmb calm vss vss sg13_lv_nmos w=1u l=0.13u
xip calmb calm vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends hq_xbar
