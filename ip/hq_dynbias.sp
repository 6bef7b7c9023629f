.subckt hq_dynbias vbp codeb0 codeb1 codeb2 codeb3 pd vbi vdd vss

* CODE-WEIGHTED REPLICA CURRENT
* copies of the integrator's array units, 2 I_B(code) in all, so the stack
* carries 45 uA at code 0 and vbi charges fast with no floor current
* the fixed 4 I_u comes from two units, xsf and xsfl, as in the integrator
* same 8u/1u source fingers and one-finger switches as the integrator's units
xsf sf vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwf vbi pd sf vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsfl sfl vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xwfl vbi pd sfl vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs1 s1 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw1 vbi codeb0 s1 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs2 s2 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw2 vbi codeb1 s2 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs3 s3 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw3 vbi codeb1 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs4 s4 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw4 vbi codeb2 s4 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs5 s5 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw5 vbi codeb2 s5 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs6 s6 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw6 vbi codeb2 s6 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs7 s7 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw7 vbi codeb2 s7 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs8 s8 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw8 vbi codeb3 s8 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs9 s9 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw9 vbi codeb3 s9 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs10 s10 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw10 vbi codeb3 s10 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs11 s11 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw11 vbi codeb3 s11 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs12 s12 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw12 vbi codeb3 s12 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs13 s13 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw13 vbi codeb3 s13 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs14 s14 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw14 vbi codeb3 s14 vdd sg13_lv_pmos w=8u l=0.13u ng=1
xs15 s15 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xw15 vbi codeb3 s15 vdd sg13_lv_pmos w=8u l=0.13u ng=1

* REPLICA STACK
* M4 replica diode over an M2 replica whose gate sits at vbi, so M2 runs at the
* triode edge and V_BI = V_GS4 + V_DS2 follows V_DSAT of the mirror with the code.
* Both are 5-finger copies of M3 and M1 at twice their current (K = 2), which
* centres V_BI at code 15, ff_hot, where the window is narrowest
xm4r vbi vbi xr vss sg13_lv_nmos w=40u l=0.5u ng=5
xm2r xr vbi vss vss sg13_lv_nmos w=10u l=0.3u ng=5

* POWER-DOWN PULL-DOWN
xpd vbi pd vss vss sg13_lv_nmos w=2u l=0.13u
.ends hq_dynbias
