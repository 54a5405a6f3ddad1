trim_array: reference capacitor and trim array, C_eff by charge at every code
.include ../circuits/cdc_ref_trim.spice

* One transient walks the trim code from 0 to 31, one 100 ns slot a code.
* The trim pins count in binary at the slot edges while drv and x sit low,
* so no charge moves on x as the bits change. In each slot drv steps with
* x held (C_dx), then x steps by vdd with drv held (C_dx + C_xg), each edge
* up and down so that any offset cancels.
.param slot=100n
.csparam slot_length={slot}
.param tedge=1n

* SUPPLY AND TRIM PINS
vsupply supply 0 {vdd}
rsupply supply vdd 10
vtrim0 trim0_in 0 pulse(0 {vdd} {1*slot}  {tedge} {tedge} {1*slot-tedge}  {2*slot})
vtrim1 trim1_in 0 pulse(0 {vdd} {2*slot}  {tedge} {tedge} {2*slot-tedge}  {4*slot})
vtrim2 trim2_in 0 pulse(0 {vdd} {4*slot}  {tedge} {tedge} {4*slot-tedge}  {8*slot})
vtrim3 trim3_in 0 pulse(0 {vdd} {8*slot}  {tedge} {tedge} {8*slot-tedge}  {16*slot})
vtrim4 trim4_in 0 pulse(0 {vdd} {16*slot} {tedge} {tedge} {16*slot-tedge} {32*slot})
rtrim0 trim0_in trim0 1k
rtrim1 trim1_in trim1 1k
rtrim2 trim2_in trim2 1k
rtrim3 trim3_in trim3 1k
rtrim4 trim4_in trim4 1k

* DRIVEN PLATE AND TIMING NODE
vdrv drv_in 0 pulse(0 {vdd} {0.1*slot} {tedge} {tedge} {0.5*slot-tedge} {slot})
vx   x_in   0 pulse({vdd/2} {1.5*vdd} {0.35*slot} {tedge} {tedge} {0.5*slot-tedge} {slot})
rdrv drv_in drv 10
rx   x_in   x   10

xdut drv x trim0 trim1 trim2 trim3 trim4 vdd 0 cdc_ref_trim

.save i(vx) v(drv) v(x) v(vdd)
.save v(xdut.bottom0) v(xdut.bottom1) v(xdut.bottom2) v(xdut.bottom3) v(xdut.bottom4)
.save v(xdut.trim0_b) v(xdut.trim1_b) v(xdut.trim2_b) v(xdut.trim3_b) v(xdut.trim4_b)

.control
set num_threads=1
* Keep the 20 ps step ceiling. At 100 ps the trapezoid sum of i(vx) misread
* the 15 to 16 carry by 1.3% of a step, against 0.03% here.
let stop_time = 32*slot_length
tran 20p $&stop_time

* CHARGE INTO X, EVERY CODE
* i(vx) is positive for charge pushed out of x into the source.
let cdx = vector(32)*0
let ctot = vector(32)*0
let code = 0
while code < 32
  let t0 = code*slot_length
  let ta = t0 + 0.05*slot_length
  let tb = t0 + 0.3*slot_length
  let tc = t0 + 0.55*slot_length
  let td = t0 + 0.8*slot_length
  let te = t0 + 0.99*slot_length
  meas tran q_drv_rise integ i(vx) from=$&ta to=$&tb
  meas tran q_x_rise integ i(vx) from=$&tb to=$&tc
  meas tran q_drv_fall integ i(vx) from=$&tc to=$&td
  meas tran q_x_fall integ i(vx) from=$&td to=$&te
  meas tran drv_low find v(drv) at=$&ta
  meas tran drv_high find v(drv) at=$&tb
  meas tran x_low find v(x) at=$&tb
  meas tran x_high find v(x) at=$&tc
  let cdx[code] = (q_drv_rise - q_drv_fall)/(2*(drv_high - drv_low))
  let ctot[code] = (q_x_fall - q_x_rise)/(2*(x_high - x_low))
  let code = code + 1
end

* EFFECTIVE CAPACITANCE
* The ring weights the load from x to ground by 0.39 against the cap across
* drv and x.
let cxg = ctot - cdx
let ceff = cdx + 0.39*cxg
let cmid = (ceff[0] + ceff[31])/2
let sides = vector(2)
let sides[0] = (cmid - ceff[0])/cmid
let sides[1] = (ceff[31] - cmid)/cmid
let range_pct = 100*vecmin(sides)
let steps = ceff[1,31] - ceff[0,30]
let step_pct = 100*vecmax(abs(steps))/cmid
let step_min_pct = 100*vecmin(steps)/cmid
let carry_pct = 100*steps[15]/cmid
let cmid_pf = 1e12*cmid
let cdx_mid_pf = 1e12*(cdx[0] + cdx[31])/2
let cxg_mid_pf = 1e12*(cxg[0] + cxg[31])/2

* OFF-PLATE EXCURSION
* A cleared bit holds its plates at vss while x swings.
let vsup = mean(v(vdd))
let off0 = v(xdut.trim0_b) gt vsup/2
let off1 = v(xdut.trim1_b) gt vsup/2
let off2 = v(xdut.trim2_b) gt vsup/2
let off3 = v(xdut.trim3_b) gt vsup/2
let off4 = v(xdut.trim4_b) gt vsup/2
let peaks = vector(5)*0
let peaks[0] = vecmax(abs(v(xdut.bottom0))*off0)
let peaks[1] = vecmax(abs(v(xdut.bottom1))*off1)
let peaks[2] = vecmax(abs(v(xdut.bottom2))*off2)
let peaks[3] = vecmax(abs(v(xdut.bottom3))*off3)
let peaks[4] = vecmax(abs(v(xdut.bottom4))*off4)
let offplate_peak_mv = 1e3*vecmax(peaks)

let ceff_pf = 1e12*ceff
echo C_eff in pF for codes 0 to 31: $&ceff_pf
echo "range_pct = $&range_pct"
echo "step_pct = $&step_pct"
echo "step_min_pct = $&step_min_pct"
echo "carry_pct = $&carry_pct"
echo "cmid_pf = $&cmid_pf"
echo "cdx_mid_pf = $&cdx_mid_pf"
echo "cxg_mid_pf = $&cxg_mid_pf"
echo "offplate_peak_mv = $&offplate_peak_mv"
.endc
.end
