corcdc conversion, both transistor rings with the counter through d_cosim
.include ../circuits/cdc_ring.spice
.include ../circuits/cdc_ref_trim.spice
.include fixture.spice

.param csens=4p
.param rshort=1e15

* RECORD AND STEP CEILING
* Both follow from R1 and the capacitances it drives, so a new R1 is a one-line change.
* The run stops at done, and tstop only bounds a conversion that never ends.
* ceiling_scale is lowered when a stalled run is run again.
.param r1_nominal=800k
.param tstop={3u + 175*2.4*r1_nominal*csens}
.param ceiling_scale=1
* Above 5 pF the first run starts at 0.64 of the ceiling. At 10 pF the full ceiling
* stalls at 870 us and 0.8 of it at 77 us in every run, while 0.64 runs through, so
* the two runs that stall cost a quarter of the time-out for nothing (attempts,
* Conversion at 10 pF within 60 CPU minutes). 1 and 4 pF run through at the full ceiling.
.param first_scale={csens > 5p ? 0.64 : 1}
.param tmax={first_scale*ceiling_scale*r1_nominal*2p/10}
.csparam tstop={tstop}

* EXPECTED LENGTH
* for the progress lines only: the start, 24 warm-up periods and the 128-period gate,
* with about 30 fF of the core's own beside the sensor
.param t_expected={3u + (24 + 128)*2*ln(3)*r1_nominal*(csens + 0.03p)}
.csparam t_expected={t_expected}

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

* CORE BLOCKS
* wired as cdc_core wires them, with trim0 to trim3 at vss and trim4 high (mid-code)
xdecv vdd 0 cap_cmim w=57u l=14u
xsns vdd 0 en sdrv sx clk_sns cdc_ring
xref vdd 0 en ref_drv ref_x clk_ref cdc_ring
xtrim ref_drv ref_x 0 0 0 0 trim4 vdd 0 cdc_ref_trim

* SENSOR AND CLOCK LOADS
* rshort across the sensor stands for a shorted sensor when set to 1 Ohm.
* The clock loads have their own supply, so vsup carries the core's current alone.
xsen sdrv sx 0 sensor_model cs={csens}
rsh  sdrv sx {rshort}
vld  vld 0 {vdd}
xlds clk_sns vld 0 clock_load
xldr clk_ref vld 0 clock_load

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
* Gear, trtol = 1, chgtol = 3e-15: the U1 stages hold a few fC, under the default
* chgtol of 10 fC, so only a smaller one lets their truncation error cut the step
* before U1's regenerative flip, where Newton otherwise failed (design notes,
* Conversions on the schematic)
.options chgtol=3e-15

.control
* ngspice lowers trtol to 1 for a deck with XSPICE devices (the bridges and the
* counter) unless xtrtol says otherwise; the ring benches' 7 stalled here within 71 us
set xtrtol=1
save vdd en i(vsup) clk_sns clk_ref done overflow code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10

* RUN TO DONE IN CHUNKS
* The run pauses every 5 us of simulated time to print the time and the gate's phase.
* A run that ends short of its pause (a stall) or at tstop leaves the loop.
let chunk = 5u
let pause = chunk
let expected = floor(t_expected * 1e6 + 0.5)
let seen = 0
let sensor_cycles = 0
let reference_cycles = 0
stop when v(done) > 0.5
stop when time > $&pause
run
let last = length(time) - 1
while (v(done)[last] < 0.5) and (time[last] > pause) and (time[last] < tstop)
  * rising clock edges since the last pause
  let high = v(vdd)[last] / 2
  let level = v(clk_sns)[seen,last] gt high
  let rises = level[1,length(level)-1] - level[0,length(level)-2]
  let sensor_cycles = sensor_cycles + floor(mean(rises gt 0) * length(rises) + 0.5)
  let level = v(clk_ref)[seen,last] gt high
  let rises = level[1,length(level)-1] - level[0,length(level)-2]
  let reference_cycles = reference_cycles + floor(mean(rises gt 0) * length(rises) + 0.5)
  let seen = last

  * Each domain leaves its clear after two edges and warms up for 20. The sensor domain
  * then takes the request and skips four cycles before its gate opens.
  let micro = floor(time[last] * 1e6)
  if (sensor_cycles < 27) or (reference_cycles < 22)
    echo "progress: $&micro of about $&expected us, warming up, sensor cycle $&sensor_cycles"
  else
    echo "progress: $&micro of about $&expected us, counting, sensor cycle $&sensor_cycles"
  end
  delete all
  let pause = pause + chunk
  stop when v(done) > 0.5
  stop when time > $&pause
  resume
  let last = length(time) - 1
end
rusage all
wrdata convert.txt v(clk_sns) v(clk_ref)

* READOUT
* code is held from the last gated edge, a reference cycle before done rises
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
if done_bit
  let micro = floor(t_done * 1e6)
  echo "progress: $&micro of about $&expected us, done"
end

* ENERGY
* the core's supply current from en rising to done; left unprinted without done
let core_power = -v(vdd) * i(vsup)
meas tran t_en when v(en)=$&high rise=1
if done_bit
  meas tran energy integ core_power from=$&t_en to=$&t_done
  let energy_nj = energy * 1e9
  print energy_nj
end
.endc
.end
