* cut short
.subckt leaf ap an
Cw0 ap an 4f
