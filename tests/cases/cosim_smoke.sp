cdc_counter through d_cosim, one conversion with ideal ring clocks
* Run from a folder that holds build/rtl/cdc_counter_cosim.vvp.

.param vdd=1.0
.param tref=450n
.param tsns=910n

* SUPPLY AND HOST
vsup vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
vstart start 0 pwl(0 0 4u 0 4.001u {vdd})

* RING CLOCKS
vref clk_ref 0 pulse(0 {vdd} 0.1u 1n 1n {tref/2-1n} {tref})
vsns clk_sns 0 pulse(0 {vdd} 0.23u 1n 1n {tsns/2-1n} {tsns})

* BRIDGES AND COUNTER
* d_cosim maps the first node of each list to the most significant bit.
ain [start en rst_n clk_sns clk_ref]
+ [d_start d_en d_rst_n d_clk_sns d_clk_ref] adc_vdd
.model adc_vdd adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=100p fall_delay=100p

acounter [d_start d_en d_rst_n d_clk_sns d_clk_ref]
+ [d_overflow d_done d_code10 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0] counter_cosim
.model counter_cosim d_cosim simulation="ivlng"
+ sim_args=["build/rtl/cdc_counter_cosim.vvp"] delay=100p

aout [d_overflow d_done d_code10 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0]
+ [overflow done code10 code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.control
set num_threads=1
save vdd done overflow code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10
tran 10n 170u
meas tran t_done when v(done)=0.5 rise=1
let last = length(time) - 1
let high = v(vdd)[last] / 2
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let code = code + weight * (v(code$bit)[last] gt high)
  let weight = 2 * weight
end
let done_bit = v(done)[last] gt high
let overflow_bit = v(overflow)[last] gt high
echo "cosim_code = $&code"
echo "cosim_done = $&done_bit"
echo "cosim_overflow = $&overflow_bit"
echo "cosim_t_done = $&t_done"
.endc

.end
