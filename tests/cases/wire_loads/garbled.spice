* garbled
.subckt leaf ap an
Cw0 ap an 4q
.ends leaf
