corcdc standby supply current with en and the trim pins low
.include ../circuits/cdc_core.spice
.include fixture.spice

.param csens=4p

* RECORD AND STEP CEILING
* Every node starts at 0 V with the supply, so the latches and the floating trim plates
* start from a stated level and not from an operating point. The figure is the mean over
* the last quarter of the record, and the quarter before it is printed beside it to show
* that the current has settled.
.param tstop=100u
.param ceiling_scale=1
.param tmax={ceiling_scale*100n}
.csparam t_late={0.75*tstop}
.csparam t_early={0.5*tstop}
.csparam t_end={tstop}

* SUPPLY AND HOST
vsup  vs 0 pwl(0 0 1u {vdd})
rsup  vs vdd 10
ren   en 0 1k
rt0   trim0 0 1k
rt1   trim1 0 1k
rt2   trim2 0 1k
rt3   trim3 0 1k
rt4   trim4 0 1k

* CORE, SENSOR AND CLOCK LOADS
* the clock loads have their own supply, so the figure is the core's
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens}
vld  vld 0 {vdd}
xlds clk_sns vld 0 clock_load
xldr clk_ref vld 0 clock_load

.tran {tmax} {tstop} 0 {tmax}

.control
save i(vsup)
run
rusage time
let core_na = -i(vsup) * 1e9
meas tran standby_early_na avg core_na from=$&t_early to=$&t_late
meas tran standby_na avg core_na from=$&t_late to=$&t_end
.endc
.end
