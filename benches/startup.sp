corcdc start-up from a supply ramp and from a late enable
.include ../circuits/cdc_core.spice
.include fixture.spice

.param csens=4p
.param tlate=4u
.param tstop={tlate + 32*17.6e5*csens}

* SUPPLY AND HOST
* en rises with the 1 us supply ramp in the first run and 1 ns after tlate in the second
.param ten0=0
.param ten1=1u
vsup vs 0 pwl(0 0 1u {vdd})
rsup vs vdd 10
ven  en_s 0 pwl(0 0 {ten0} 0 {ten1} {vdd})
ren  en_s en 1k
rt4  vs trim4 1k

* CORE, SENSOR AND CLOCK LOADS
xdut vdd 0 en 0 0 0 0 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens}
xlds clk_sns vdd 0 clock_load
xldr clk_ref vdd 0 clock_load

.tran 2n {tstop}
* Backward Euler here, because second-order gear stalled at U1's regenerative switch
* during fast_hot start-ups; its period error, under 1 %, is inside the 2 % settling window.
.options maxord=1

.control
save v(clk_sns) v(clk_ref) v(vdd) v(en) v(sx) v(xdut.xsns.g1)
run
wrdata startup_ramp.txt v(clk_sns) v(clk_ref) v(vdd)

* PEAKS ON THE TIMING NODE AND THE U1 GATE
meas tran x_peak_v max v(sx) from=2u
meas tran x_min_v min v(sx) from=2u
meas tran g1_peak_v max v(xdut.xsns.g1) from=2u
meas tran g1_min_v min v(xdut.xsns.g1) from=2u

alterparam ten0=4u
alterparam ten1=4.001u
reset
run
wrdata startup_en.txt v(clk_sns) v(clk_ref) v(en)
.endc
.end
