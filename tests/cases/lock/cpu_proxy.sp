hibquad3 transient as a lock run loads it, for its CPU time
.include ip/hq_int3.sp
.include ip/hq_cmff3.sp
.include ip/hq_dynbias.sp
.include ip/hq_bias.sp
.include ip/hibquad3.sp
.include benches/hibquad3/fixture.sp
.include benches/hibquad3/bias.sp
.include benches/hibquad3/hq_cal_cosim.sp

* CODE 8 AND AN OSCILLATION'S SWING
* 24 MHz at m = 0.13 of I_B(8) = 84 uA into A0 stands in for the biquad's own oscillation
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 {vdd}
vpd pd_drive 0 0
isp 0 inp sin(0 11u 24meg)
isn 0 inn sin(0 -11u 24meg)

* LOGIC
* the stand-in hq_cal in Icarus on a 48 MHz clock with 1 ns edges, loading nothing of the filter
vclk clk 0 pulse(0 {vdd} 0 1n 1n {0.5/48e6 - 1n} {1/48e6})
vrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vdd})
vcal cal 0 pwl(0 0 0.5u 0 0.501u {vdd})
vsel sel 0 {vdd}
vosc osc 0 pulse(0 {vdd} 0 0.2n 0.2n 20n 40n)
xlogic clk rst_n cal sel pd osc c0 c1 c2 c3 q0 q1 q2 q3 t0 t1 t2 t3 calm kick done vdd 0 hq_cal

.control
save outp outn done
tran 1n 2u
meas tran swing pp v(outp) from=1u to=2u
print swing
.endc
.end
