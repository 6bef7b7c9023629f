* The bench around hibquad3: supplies, reference current, input and output loads, and every
* control pin through 1 kOhm from its *_drive node, which the deck drives. Decks that leave the
* calibration idle include idle.sp as well.
* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* REFERENCE CURRENT
* 12 uA from its own bench supply, through 1 MOhm and 0.2 pF, then an ammeter at the pin
iref 0 iref_source 12u
rref iref_source 0 1meg
cref iref_source 0 0.2p
viref iref_source iref 0

* INPUT SOURCES
rinp inp 0 1meg
cinp inp 0 0.2p
rinn inn 0 1meg
cinn inn 0 0.2p

* OUTPUT LOADS
* 0 V ammeters at the pins, then the next stage's input
vmp outp outp_load 0
vmn outn outn_load 0
rlp outp_load vhalf 250
clp outp_load vhalf 0.5p
rln outn_load vhalf 250
cln outn_load vhalf 0.5p

* CONTROL PINS
rc0 code0 code0_drive 1k
rc1 code1 code1_drive 1k
rc2 code2 code2_drive 1k
rc3 code3 code3_drive 1k
rpd pd pd_drive 1k
rclk clk clk_drive 1k
rrst rst_n rst_n_drive 1k
rcal cal cal_drive 1k
rsel sel sel_drive 1k

* DONE LOAD
cdone done 0 10f

xdut inp inn outp outn code0 code1 code2 code3 pd iref clk rst_n cal sel done vdd vss hibquad3
