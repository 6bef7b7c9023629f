* one integrator stand-in, extracted
.subckt leaf ap an obp obn vss
Cw0 ap an 4f
Cw1 ap bp 5f
Cw2 ap obp 3f
Cw3 ap vss 10f
Cw4 obp vss 2f
Cw5 an bn 5f
Cw6 an vss 10f
.ends leaf
