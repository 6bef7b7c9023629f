d_cosim with Icarus: divide-by-4 and counter
.param vdd=1.2
.csparam half={vdd/2}

* STIMULUS
* 50 MHz clock with 1 ns edges, reset released at 31 ns
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_n 0 pwl(0 0 30n 0 31n {vdd})

* LOGIC
* The first node of a bracketed list is the vector's MSB. in_low = in_high, because a bridge
* output that passes through X makes two posedges of every clock edge in Icarus.
.model probe_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model probe_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model probe_logic d_cosim simulation="ivlng" sim_args=["probe.vvp"]
aadc [clk rst_n] [dclk drst_n] probe_adc
alogic [dclk drst_n] [qdiv q2 q1 q0] probe_logic
adac [qdiv q2 q1 q0] [div c2 c1 c0] probe_dac
rdiv div 0 1meg
rc2 c2 0 1meg
rc1 c1 0 1meg
rc0 c0 0 1meg

.control
tran 1n 1.2u
meas tran first when v(div)=half rise=1
meas tran second when v(div)=half rise=2
let div_period_ns = (second - first)*1e9
let last = length(time) - 1
let count_final = (v(c0)[last] gt half) + 2*(v(c1)[last] gt half) + 4*(v(c2)[last] gt half)
let first_ns = first*1e9
print div_period_ns count_final first_ns
.endc
.end
