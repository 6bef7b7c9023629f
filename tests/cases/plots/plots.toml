[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"
post = "python3 benches/post/wakeup.py $SIGNOFF_DIR/wakeup.dat --release 100e-9 --expect 12e-6 --window 0.2e-6 --band 0.01"

[[spec]]
name = "fc15"
figure = "ac.fc15_mhz"
min = 24
unit = "MHz"

[[spec]]
name = "fc0_mismatch"
figure = "ac.fc0_mhz"
max = 0.05

[[spec]]
name = "fc15_mismatch"
figure = "ac.fc15_mhz"
max = 0.04
