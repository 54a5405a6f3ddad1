corcdc sensor-ring frequency against the RC-loaded ring equation
.include ../circuits/cdc_core.spice
.include fixture.spice

.param csens=4p

* RECORD AND STEP CEILING
* Both follow from R1 and the sensor, so a new R1 is a one-line change.
* The ring settles within two periods of the ramp and is measured over three. The
* record runs five periods past the settling, so the fourth edge is still in it for
* a ring a quarter slower than the nominal period.
.param r1_nominal=800k
.param period={2.2*r1_nominal*csens}
.param tsettle={1u + 2*period}
.param tstop={tsettle + 5*period}
.param ceiling_scale=1
.param tmax={ceiling_scale*r1_nominal*min(csens, 2p)/100}

* SUPPLY AND HOST
vsup  vs 0 pwl(0 0 1u {vdd})
rsup  vs vdd 10
ren   vs en 1k
rt4   vs trim4 1k

* CORE, SENSOR AND CLOCK LOADS
xdut vdd 0 en 0 0 0 0 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens}
vld  vld 0 {vdd}
xlds clk_sns vld 0 clock_load
xldr clk_ref vld 0 clock_load

* R1 AND R2 AT THIS CORNER
* one unit of each, as drawn in the ring, carrying a DC current
vru   ru 0 {vdd}
xru   ru 0 0 rppd w=0.5u l=78.5u
vr2   r2 0 {vdd}
xr2   r2 0 0 rppd w=0.5u l=15.5u

.tran {tmax} {tstop} 0 {tmax}
* Gear, default trtol, chgtol = 1e-16: the U1 stages hold a few fC, under the
* default chgtol of 10 fC, so only a smaller one lets their truncation error cut the
* step before U1's regenerative flip, where Newton otherwise failed (bench notes)
.options chgtol=1e-16

* FREQUENCY OVER 3 SETTLED PERIODS
.meas tran t_first when v(clk_sns)={vdd/2} rise=1 from={tsettle}
.meas tran t_last when v(clk_sns)={vdd/2} rise=4 from={tsettle}
.meas tran sensor_hz param='3/(t_last-t_first)'
.meas tran i_unit avg i(vru) from={tsettle} to={tstop}
.meas tran i_r2 avg i(vr2) from={tsettle} to={tstop}
.meas tran r1_ohm param='-20*vdd/i_unit'
.meas tran r2_ohm param='-vdd/i_r2'
.meas tran equation_hz param='1/(2*r1_ohm*csens*(0.405*r1_ohm/(r1_ohm+r2_ohm)+0.693))'
.meas tran equation_error_pct param='(sensor_hz/equation_hz-1)*100'

* PEAKS ON THE TIMING NODE AND THE U1 GATE
.meas tran x_peak_v max v(sx) from={tsettle} to={tstop}
.meas tran x_min_v min v(sx) from={tsettle} to={tstop}
.meas tran g1_peak_v max v(xdut.xsns.g1) from={tsettle} to={tstop}
.meas tran g1_min_v min v(xdut.xsns.g1) from={tsettle} to={tstop}
.end
