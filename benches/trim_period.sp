trim_period: reference ring periods at six trim codes against C_ring by charge
.include ../circuits/cdc_core.spice
.include fixture.spice

* The trim pins walk through codes 0, 1, 15, 16, 30 and 31, one window a code.
* The first part of each window settles the ring after the change, the rest
* is measured. A driven copy of the array on the same trim pins gives C_ring
* by charge at the start of each window, as in trim_array.
*
* A 1 nF sensor holds the sensor ring still. Its first half period is near a
* millisecond, longer than the run, so its edges neither beat with the
* reference ring through the shared supply nor cost time steps. With a running
* sensor ring the reference steps read up to 0.04 % of mid-code off (design
* notes, Reference ring with the sensor ring held still).
*
* SETTLING
* A unit that turns off leaves its plate floating behind the shunt MIM, and at
* fast_hot that plate takes tens of reference periods to reach its periodic
* level (design notes, Cross-check at fast_hot); a unit that turns on is driven
* through its switch and settles within a period. So the windows that follow a
* turn-off (code 0 after en, every unit off, and code 16, bits 0 to 3 off) settle
* for settle_off, and the others for settle_on. Every window is a whole number
* of short windows, so the copy's charge pulses, one a short window, open each
* window.
.param csens=1n
.param r1_nominal=800k
.param ref_period={2.2*r1_nominal*2p}
.param ten=1.2u
* three edges or more at the longest period, code 31 at slow_cold
.param measure={5*ref_period}
.param short_windows=3
.param settle_on={2*ref_period}
.param window={settle_on + measure}
.param settle_off={short_windows*window - measure}
.param ceiling_scale=1
.param tmax={ceiling_scale*r1_nominal*2p/100}
.param tedge=1n
.param t1={ten + short_windows*window}
.param t2={t1 + window}
.param t3={t2 + window}
.param t4={t3 + short_windows*window}
.param t5={t4 + window}
.param tstop={t5 + window}
.csparam enable_time={ten}
.csparam measure_length={measure}
.csparam settle_on_length={settle_on}
.csparam settle_off_length={settle_off}
.csparam start1={t1}
.csparam start2={t2}
.csparam start3={t3}
.csparam start4={t4}
.csparam start5={t5}
.csparam stop_time={tstop}

* SUPPLY AND HOST
vsup vs 0 pwl(0 0 1u {vdd})
rsup vs vdd 10
ven  en_s 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren  en_s en 1k

* TRIM PINS
* codes 0, 1, 15, 16, 30, 31 from ten on
vt0 t0_s 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t5} 0 {t5+tedge} {vdd})
vt1 t1_s 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4} 0 {t4+tedge} {vdd})
vt2 t2_s 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4} 0 {t4+tedge} {vdd})
vt3 t3_s 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t4} 0 {t4+tedge} {vdd})
vt4 t4_s 0 pwl(0 0 {t3} 0 {t3+tedge} {vdd})
rt0 t0_s trim0 1k
rt1 t1_s trim1 1k
rt2 t2_s trim2 1k
rt3 t3_s trim3 1k
rt4 t4_s trim4 1k

* CORE, SENSOR AND CLOCK LOADS
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 sdrv sx clk_sns clk_ref cdc_core
xsen sdrv sx 0 sensor_model cs={csens}
vld  vld 0 {vdd}
xlds clk_sns vld 0 clock_load
xldr clk_ref vld 0 clock_load

* DRIVEN COPY OF THE ARRAY
* Its own supply, so its edges stay off the rings' supply. In each window drv
* steps with x held and then x with drv held, up and down, as in trim_array.
vcsup csup 0 {vdd}
rcsup csup cvdd 10
vcdrv cdrv_in 0 pulse(0 {vdd} {ten+200n} {tedge} {tedge} {400n-tedge} {window})
vcx   cx_in   0 pulse({vdd/2} {1.5*vdd} {ten+400n} {tedge} {tedge} {400n-tedge} {window})
rcdrv cdrv_in cdrv 10
rcx   cx_in   cx   10
xcopy cdrv cx trim0 trim1 trim2 trim3 trim4 cvdd 0 cdc_ref_trim

* REPLICA OF ONE UNIT'S SWITCH PAIR
* Behavioural sources copy the bit 0 unit's plate, drv and gate from the core,
* so the replica carries the off switch pair's current without loading the
* core. It is part of the bench, not of the circuit. Bit 0's unit is the one
* plate that keeps its name in the extracted netlist.
bplate rp 0 v=v(xdut.xtrim.bottom0_0)
bdrv   rd 0 v=v(xdut.ref_drv)
bgate  rg 0 v=v(xdut.xtrim.trim0_b)
vnmeas rp rpn 0
vpmeas rp rpp 0
xrn rpn trim0 rd 0 sg13_lv_nmos w=0.5u l=0.13u ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xrp rpp rg rd vdd sg13_lv_pmos w=1u l=0.13u ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

* CHARGE METER
* rcharge gives the meter its DC path. The off switches' leakage through the
* source at the operating point sets the meter's level at I R: at fast_hot
* 11.7 pA, which 1e15 Ohm made 11.7 kV, and KLU then read C_ring 2.4 fF off.
* 1e11 Ohm keeps the level near a volt, and its 0.1 s time constant leaks
* under 10 ppm of a charge within a reading (design notes, Charge meter level).
fcharge 0 charge vcx 1
ccharge charge 0 1p
rcharge charge 0 1e11

.tran {tmax} {tstop} 0 {tmax}
* Gear, default trtol, chgtol = 1e-16: the U1 stages hold a few fC, under the
* default chgtol of 10 fC, so only a smaller one lets their truncation error cut the
* step before U1's regenerative flip, where Newton otherwise failed (bench notes)
.options chgtol=1e-16

.control
set num_threads=1
save v(clk_ref) v(clk_sns) v(vdd) v(charge) v(cdrv) v(cx)
save v(xdut.xtrim.bottom0_0) i(vnmeas) i(vpmeas)
run
rusage totiter traniter tranpoints trancuts time
wrdata trim_period_clock.txt v(clk_ref) v(clk_sns)

* C_RING BY CHARGE, EVERY WINDOW
let codes = vector(6)
let codes[1] = 1
let codes[2] = 15
let codes[3] = 16
let codes[4] = 30
let codes[5] = 31
echo "code start measure stop c_ring" > trim_period_codes.txt
* window starts (the trim pins' change times t1 to t5) and settling times
let starts = vector(7)
let starts[0] = enable_time
let starts[1] = start1
let starts[2] = start2
let starts[3] = start3
let starts[4] = start4
let starts[5] = start5
let starts[6] = stop_time
let settles = vector(6)*0 + settle_on_length
let settles[0] = settle_off_length
let settles[3] = settle_off_length
let k = 0
while k < 6
  let t0 = starts[k]
  let ta = t0 + 100n
  let tb = t0 + 300n
  let tc = t0 + 500n
  let td = t0 + 700n
  let te = t0 + 900n
  meas tran qa find v(charge) at=$&ta
  meas tran qb find v(charge) at=$&tb
  meas tran qc find v(charge) at=$&tc
  meas tran qd find v(charge) at=$&td
  meas tran qe find v(charge) at=$&te
  meas tran drv_low find v(cdrv) at=$&ta
  meas tran drv_high find v(cdrv) at=$&tb
  meas tran x_low find v(cx) at=$&tb
  meas tran x_high find v(cx) at=$&tc
  let cdx = 1e-12*((qb - qa) - (qd - qc))/(2*(drv_high - drv_low))
  let ctot = 1e-12*((qe - qd) - (qc - qb))/(2*(x_high - x_low))
  let cring = ctot*ln(1 + 2*cdx/ctot)/ln(3)
  let code = codes[k]
  let tm = t0 + settles[k]
  let tz = tm + measure_length
  echo "$&code $&t0 $&tm $&tz $&cring" >> trim_period_codes.txt
  let k = k + 1
end

* OFF PLATE AND OFF SWITCHES
* Bit 0's plate above vdd and below vss, and the current of its switch pair,
* counted only while the bit is clear. Three spans: the settling part after en
* rises (code 0), the settling part after the change from 15 to 16, which
* clears bit 0 among four, and the measured part of code 0.
let above0 = v(xdut.xtrim.bottom0_0) - v(vdd)
let below0 = 0 - v(xdut.xtrim.bottom0_0)
let switch0 = abs(i(vnmeas)) + abs(i(vpmeas))

* span 0 after en, span 1 after the trim change, spans 2 to 4 the measured parts
let span_from = vector(5)
let span_to = vector(5)
let span_code = vector(5)
let span_from[0] = enable_time
let span_to[0] = enable_time + settle_off_length
let span_from[1] = starts[3]
let span_to[1] = span_from[1] + settle_off_length
let span_code[1] = 16
let k = 0
while k < 3
  let span_from[k+2] = starts[k] + settles[k]
  let span_to[k+2] = starts[k+1]
  let span_code[k+2] = codes[k]
  let k = k + 1
end

let above_max = vector(5) - 10
let below_max = vector(5) - 10
let switch_peak = vector(5)*0
let switch_mean = vector(5)*0
let s = 0
while s < 5
  let ta = span_from[s]
  let tb = span_to[s]
  let rest = span_code[s]
  foreach bit 0
    let clear = 1 - (rest - 2*floor(rest/2))
    if clear > 0.5
      meas tran peak_above max above$bit from=$&ta to=$&tb
      meas tran peak_below max below$bit from=$&ta to=$&tb
      meas tran peak_switch max switch$bit from=$&ta to=$&tb
      meas tran mean_switch avg switch$bit from=$&ta to=$&tb
      if peak_above > above_max[s]
        let above_max[s] = peak_above
      end
      if peak_below > below_max[s]
        let below_max[s] = peak_below
      end
      if peak_switch > switch_peak[s]
        let switch_peak[s] = peak_switch
      end
      if mean_switch > switch_mean[s]
        let switch_mean[s] = mean_switch
      end
    end
  end
  let s = s + 1
end

let plate_above_vdd_mv_en = 1e3*above_max[0]
let plate_below_vss_mv_en = 1e3*below_max[0]
let switch_peak_na_en = 1e9*switch_peak[0]
let switch_mean_na_en = 1e9*switch_mean[0]
let plate_above_vdd_mv_trim = 1e3*above_max[1]
let plate_below_vss_mv_trim = 1e3*below_max[1]
let switch_peak_na_trim = 1e9*switch_peak[1]
let switch_mean_na_trim = 1e9*switch_mean[1]
let plate_above_vdd_mv_steady = 1e3*vecmax(above_max[2,4])
let plate_below_vss_mv_steady = 1e3*vecmax(below_max[2,4])
let switch_peak_na_steady = 1e9*vecmax(switch_peak[2,4])
let switch_mean_na_steady = 1e9*vecmax(switch_mean[2,4])
echo "plate_above_vdd_mv_en = $&plate_above_vdd_mv_en"
echo "plate_below_vss_mv_en = $&plate_below_vss_mv_en"
echo "switch_peak_na_en = $&switch_peak_na_en"
echo "switch_mean_na_en = $&switch_mean_na_en"
echo "plate_above_vdd_mv_trim = $&plate_above_vdd_mv_trim"
echo "plate_below_vss_mv_trim = $&plate_below_vss_mv_trim"
echo "switch_peak_na_trim = $&switch_peak_na_trim"
echo "switch_mean_na_trim = $&switch_mean_na_trim"
echo "plate_above_vdd_mv_steady = $&plate_above_vdd_mv_steady"
echo "plate_below_vss_mv_steady = $&plate_below_vss_mv_steady"
echo "switch_peak_na_steady = $&switch_peak_na_steady"
echo "switch_mean_na_steady = $&switch_mean_na_steady"
.endc
.end
