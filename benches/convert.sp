corcdc conversion, both transistor rings with the counter through d_cosim
.include ../circuits/cdc_core.spice
.include fixture.spice

.param csens=4p
.param rshort=1e15

* RECORD AND STEP CEILING
* Both follow from R1 and the capacitances it drives, so a new R1 is a one-line change.
* The run stops at done, and tstop only bounds a conversion that never ends.
* Ceiling R1 Cref/200 and the ring benches' tolerances (see the .options line).
.param r1_nominal=800k
.param tstop={3u + 175*2.4*r1_nominal*csens}
.param tmax={r1_nominal*2p/200}

* SUPPLY AND HOST
* start is already high when en rises, so the conversion begins with a ring start-up
vsup   vs 0 pwl(0 0 1u {vdd})
rsup   vs vdd 10
vrst   rst_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vdd})
rrst   rst_s rst_n 1k
vstart start_s 0 pwl(0 0 1.5u 0 {1.5u+1n} {vdd})
rstart start_s start 1k
ven    en_s 0 pwl(0 0 2u 0 {2u+1n} {vdd})
ren    en_s en 1k
rt4    vs trim4 1k

* CORE, SENSOR AND CLOCK LOADS
* rshort across the sensor stands for a shorted sensor when set to 1 Ohm
xdut vdd 0 en 0 0 0 0 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens}
rsh  sdrv sx {rshort}
xlds clk_sns vdd 0 clock_load
xldr clk_ref vdd 0 clock_load

* BRIDGES AND COUNTER
* d_cosim maps the first node of each list to the most significant bit
ain [start en rst_n clk_sns clk_ref]
+ [d_start d_en d_rst_n d_clk_sns d_clk_ref] adc_vdd
.model adc_vdd adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=100p fall_delay=100p

acounter [d_start d_en d_rst_n d_clk_sns d_clk_ref]
+ [d_overflow d_done d_code10 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0] counter_cosim
.model counter_cosim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/cdc_counter_cosim.vvp"] delay=100p

aout [d_overflow d_done d_code10 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0]
+ [overflow done code10 code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0] dac_vdd
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.tran {tmax} {tstop} 0 {tmax}
* Gear, default trtol, chgtol = 1e-16: the U1 stages hold a few fC, under the
* default chgtol of 10 fC, so only a smaller one lets their truncation error cut the
* step before U1's regenerative flip, where Newton otherwise failed (bench notes)
.options chgtol=1e-16

.control
save vdd clk_sns clk_ref done overflow code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
stop when v(done) > 0.5
run
rusage time
wrdata convert.txt v(clk_sns) v(clk_ref)

* READOUT
* code is held from the last gated edge, a reference cycle before done rises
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
let t_done = time[last]
echo "code = $&code"
echo "done = $&done_bit"
echo "overflow = $&overflow_bit"
echo "t_done = $&t_done"
.endc
.end
