trim_array: reference capacitor and trim array, C_ring by charge at every code
.include ../circuits/cdc_ref_trim.spice

* One transient walks the trim code from 0 to 31, one slot a code.
* The trim pins count in binary at the slot edges while drv and x sit low,
* so no charge moves on x as the bits change. In each slot drv steps with
* x held (C_dx), then x steps by vdd with drv held (C_dx + C_xg), each edge
* up and down so that any offset cancels.
.param slot=100n
.param tceil=1n
.csparam slot_length={slot}
.csparam ceiling={tceil}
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

* OFF PLATES AT THE START
* Every bit is clear at the operating point, and a clear bit's plates have no DC
* path but their off switches' leakage. At slow_cold the stepping methods failed
* on them and ngspice's transient fallback left them near 0.29 V. They start at
* 0 V instead, the level a plate keeps when its switch opens with drv low, as
* every bit that clears later in the run does.
.ic v(xdut.bottom0_0)=0
.ic v(xdut.bottom1_0)=0 v(xdut.bottom1_1)=0
.ic v(xdut.bottom2_0)=0 v(xdut.bottom2_1)=0 v(xdut.bottom2_2)=0 v(xdut.bottom2_3)=0
.ic v(xdut.bottom3_0)=0 v(xdut.bottom3_1)=0 v(xdut.bottom3_2)=0 v(xdut.bottom3_3)=0
.ic v(xdut.bottom3_4)=0 v(xdut.bottom3_5)=0 v(xdut.bottom3_6)=0 v(xdut.bottom3_7)=0
.ic v(xdut.bottom4_0)=0 v(xdut.bottom4_1)=0 v(xdut.bottom4_2)=0 v(xdut.bottom4_3)=0
.ic v(xdut.bottom4_4)=0 v(xdut.bottom4_5)=0 v(xdut.bottom4_6)=0 v(xdut.bottom4_7)=0
.ic v(xdut.bottom4_8)=0 v(xdut.bottom4_9)=0 v(xdut.bottom4_10)=0 v(xdut.bottom4_11)=0
.ic v(xdut.bottom4_12)=0 v(xdut.bottom4_13)=0 v(xdut.bottom4_14)=0 v(xdut.bottom4_15)=0

* CHARGE METER
* The source current is integrated on a capacitor in the circuit, so the
* charge follows the integration method's own currents. A trapezoid sum of
* i(vx) after the run needed a 20 ps ceiling to resolve a step.
* rcharge gives the meter its DC path. The off switches' leakage through the
* source at the operating point sets the meter's level at I R: at fast_hot
* 11.7 pA, which 1e15 Ohm made 11.7 kV, and KLU then read C_ring 2.4 fF off.
* 1e11 Ohm keeps the level near a volt, and its 0.1 s time constant leaks
* under 10 ppm of a charge within a reading (design notes, Charge meter level).
fcharge 0 charge vx 1
ccharge charge 0 1p
rcharge charge 0 1e11

.save v(charge) v(drv) v(x) v(vdd)
.save v(xdut.bottom0_0) v(xdut.bottom1_0) v(xdut.bottom2_0) v(xdut.bottom3_0) v(xdut.bottom4_0)
.save v(xdut.trim0_b) v(xdut.trim1_b) v(xdut.trim2_b) v(xdut.trim3_b) v(xdut.trim4_b)

.control
set num_threads=1
let stop_time = 32*slot_length
* A 1 ns ceiling reads step_pct within 0.0003 of a 50 ps run.
tran 0.1n $&stop_time 0 $&ceiling
rusage totiter traniter tranpoints trancuts time

* CHARGE INTO X, EVERY CODE
* v(charge) is in volts a pF, positive for charge pushed out of x into the source.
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
  meas tran qa find v(charge) at=$&ta
  meas tran qb find v(charge) at=$&tb
  meas tran qc find v(charge) at=$&tc
  meas tran qd find v(charge) at=$&td
  meas tran qe find v(charge) at=$&te
  meas tran drv_low find v(drv) at=$&ta
  meas tran drv_high find v(drv) at=$&tb
  meas tran x_low find v(x) at=$&tb
  meas tran x_high find v(x) at=$&tc
  let cdx[code] = 1e-12*((qb - qa) - (qd - qc))/(2*(drv_high - drv_low))
  let ctot[code] = 1e-12*((qe - qd) - (qc - qb))/(2*(x_high - x_low))
  let code = code + 1
end

* CAPACITANCE THE RING SEES
* x jumps by vdd C_dx/(C_dx + C_xg) and relaxes through R1 (C_dx + C_xg),
* so the half period goes with C_ring below, normalised to ln 3.
let cxg = ctot - cdx
let cring = ctot*ln(1 + 2*cdx/ctot)/ln(3)
let cmid = (cring[0] + cring[31])/2
let sides = vector(2)
let sides[0] = (cmid - cring[0])/cmid
let sides[1] = (cring[31] - cmid)/cmid
let range_pct = 100*vecmin(sides)
let steps = cring[1,31] - cring[0,30]
let step_pct = 100*vecmax(abs(steps))/cmid
let step_min_pct = 100*vecmin(steps)/cmid
let carry_pct = 100*steps[15]/cmid
let first_step_pct = 100*steps[0]/cmid
let last_step_pct = 100*steps[30]/cmid
let cmid_pf = 1e12*cmid
let cdx_mid_pf = 1e12*(cdx[0] + cdx[31])/2
let cxg_mid_pf = 1e12*(cxg[0] + cxg[31])/2
let share_off = (cxg[0] - cxg[31])/(cdx[31] - cdx[0])

* OFF PLATES IN THIS BENCH
* x moves between vdd/2 and 1.5 vdd here, less than in the ring, so a
* floating plate that leaves the rails means the charge above is not linear.
let vsup = mean(v(vdd))
let peaks_high = vector(5)*0
let peaks_low = vector(5)*0
let off = v(xdut.trim0_b) gt vsup/2
let peaks_high[0] = vecmax((v(xdut.bottom0_0) - vsup)*off)
let peaks_low[0] = vecmax((0 - v(xdut.bottom0_0))*off)
let off = v(xdut.trim1_b) gt vsup/2
let peaks_high[1] = vecmax((v(xdut.bottom1_0) - vsup)*off)
let peaks_low[1] = vecmax((0 - v(xdut.bottom1_0))*off)
let off = v(xdut.trim2_b) gt vsup/2
let peaks_high[2] = vecmax((v(xdut.bottom2_0) - vsup)*off)
let peaks_low[2] = vecmax((0 - v(xdut.bottom2_0))*off)
let off = v(xdut.trim3_b) gt vsup/2
let peaks_high[3] = vecmax((v(xdut.bottom3_0) - vsup)*off)
let peaks_low[3] = vecmax((0 - v(xdut.bottom3_0))*off)
let off = v(xdut.trim4_b) gt vsup/2
let peaks_high[4] = vecmax((v(xdut.bottom4_0) - vsup)*off)
let peaks_low[4] = vecmax((0 - v(xdut.bottom4_0))*off)
let bench_plate_above_mv = 1e3*vecmax(peaks_high)
let bench_plate_below_mv = 1e3*vecmax(peaks_low)

let cring_pf = 1e12*cring
echo C_ring in pF for codes 0 to 31: $&cring_pf
echo "range_pct = $&range_pct"
echo "step_pct = $&step_pct"
echo "step_min_pct = $&step_min_pct"
echo "carry_pct = $&carry_pct"
echo "first_step_pct = $&first_step_pct"
echo "last_step_pct = $&last_step_pct"
echo "cmid_pf = $&cmid_pf"
echo "cdx_mid_pf = $&cdx_mid_pf"
echo "cxg_mid_pf = $&cxg_mid_pf"
echo "share_off = $&share_off"
echo "bench_plate_above_mv = $&bench_plate_above_mv"
echo "bench_plate_below_mv = $&bench_plate_below_mv"
.endc
.end
