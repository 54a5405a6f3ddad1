corcdc supply power with both rings running
.include ../circuits/cdc_core.spice
.include fixture.spice

.param csens=10p

* RECORD AND STEP CEILING
* Both follow from R1 and the sensor, so a new R1 is a one-line change.
.param r1_nominal=800k
.param period={2.2*r1_nominal*csens}
.param tsettle={1u + 2*period}
.param tstop={tsettle + 4.5*period}
.param ceiling_scale=1
.param tmax={ceiling_scale*r1_nominal*min(csens, 2p)/100}
.csparam settle_time={tsettle}

* SUPPLY AND HOST
vsup  vs 0 pwl(0 0 1u {vdd})
rsup  vs vdd 10
ren   vs en 1k
rt4   vs trim4 1k

* CORE, SENSOR AND CLOCK LOADS
* the clock loads have their own supply, so the figure is the core's
xdut vdd 0 en 0 0 0 0 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens}
vld  vld 0 {vdd}
xlds clk_sns vld 0 clock_load
xldr clk_ref vld 0 clock_load

.tran {tmax} {tstop} 0 {tmax}
* Gear, default trtol, chgtol = 1e-16: the U1 stages hold a few fC, under the
* default chgtol of 10 fC, so only a smaller one lets their truncation error cut the
* step before U1's regenerative flip, where Newton otherwise failed (bench notes)
.options chgtol=1e-16

* AVERAGE OVER 3 SENSOR PERIODS
.control
save v(clk_sns) v(vdd) i(vsup)
run
rusage time
let core_power = -v(vdd) * i(vsup)
let half = v(vdd)[length(time) - 1] / 2
meas tran t_first when v(clk_sns)=$&half rise=1 from=$&settle_time
meas tran t_last when v(clk_sns)=$&half rise=4 from=$&settle_time
meas tran power_avg avg core_power from=$&t_first to=$&t_last
let total_uw = power_avg * 1e6
print total_uw
.endc
.end
