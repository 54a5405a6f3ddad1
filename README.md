# corcdc

corcdc is a capacitance-to-digital converter for an optically powered implant on IHP SG13G2 with sg13_lv devices. It reads a 1 to 10 pF capacitive pressure sensor from a 0.9 to 1.3 V supply over 0 to 70 C.

Two matched RC-loaded three-inverter rings run side by side. The sensor ring carries the off-chip sensor between `sns_drv` and `sns_x`, and the reference ring carries a 2.0 pF MIM reference with a five-bit trim. Each ring runs at f = 1/(2 R1 C (0.405 R1/(R1+R2) + 0.693)), after *Comparison of Low Voltage Oscillators Designed in 180 nm CMOS Technology for All-Optical Microsystems* (translated from Turkish), section 2.1.3. A SystemVerilog counter counts reference-ring edges during 128 sensor-ring cycles, so the code is 128 f_ref/f_sns = 128 C_sensor/C_nom and grows linearly with the sensor.

```
            en  trim[4:0]
             |      |
   +---------v------|-----------------+        +--------------------+
   | sensor ring: header, U1 U2 U3,   |-clk_sns->                    |
   |   R1 800k, R2 8k, buffer         |        |   cdc_counter      |-> code[10:0]
   |    sns_drv o----||----o sns_x    |        |   (SystemVerilog)  |-> done
   | reference ring: the same, with   |-clk_ref->                    |-> overflow
   |   143 fixed cells + 31 units     |        +---^-----^-----^----+
   +----------------------------------+          rst_n  start  en
                 cdc_core (transistors)
```

Each ring's U1 is two equal ratioed stages (an NMOS at L = 0.2 um against an always-on PMOS load) and an inverter. The ratioed stages switch in moderate inversion even at ss, 0.9 V and 0 C, where a minimum-length inverter crossing VDD/2 has both devices below threshold and its delay grows into an offset that the trim cannot remove. R1 is 800 kOhm, 20 rppd units whose bodies sit on n-wells tied to the ring's driven end n3, so R1's own capacitance does not load x. The reference is 143 fixed cells of one 11.2 fF cap_cmim and 31 trim units. A unit is two cells from x to its own plate node, one more cell from that node to vss, and its own transmission gate to the driven plate, so an off unit floats and loads x by about 0.38 of a unit.

The datasheet (`doc/datasheet.rst`) gives the IP's parameters, curves, trim and calibration procedure for an integrator.

The published rings used 0.5 V low-threshold devices. SG13G2 has one threshold for its sg13_lv devices, so corcdc runs from 0.9 V and up. The higher supply keeps the gain of U1 and the drive of U2 and U3 large enough that the delays which do not scale with the sensor stay a small part of the RC period, because those delays act as an offset that the one-point trim cannot remove. The timing node x swings beyond both rails: at fast_hot (1.3 V, 70 C) with an 8 pF sensor it spans -0.79 V to 1.74 V (schematic, ring run F3_fast_hot_1.3_70_8p of the offset study in the design notes), and at the top of the supply range the swing puts U1's input NMOS of each ring over the kit's 1.6 V between any two terminals (2.077 V gate to drain on the sensor ring at fast_hot, 1.3 V, 70 C, against at most 1.502 V for every MOS at 0.9 V over 0 to 70 C at every corner, extracted, trim bench in the clean-clone run of commit 161a02b; row oxide_stress, open). The host must allow for this at the `sns_x` pad, which must not conduct from -0.8 V to 1.5 VDD, and should keep en low between bursts of conversions. A trim change is made with en low, because a plate that is switched off while running keeps the level it had and is pushed past the rails (trim_period). After en rises the off plates still take time to reach their periodic levels: at fast_hot with every unit off the reference period moves by 0.7 % over its first 15 periods (extracted, run exp/tp6_fh of the trim_period deck), so a trim that averages counts takes them from conversions back to back with en held high, and the first conversion after en may read differently.

## Interface

| Signal | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.3 V |
| en | in | both rings on, active high, and low clears the counter's sequence |
| trim[4:0] | in | reference trim code, static |
| sns_drv | analog out | sensor plate driven by U2 |
| sns_x | analog | sensor timing node, swings beyond both rails |
| rst_n | in | counter reset, asynchronous, active low |
| start | in | conversion request, four-phase with done |
| code[10:0] | out | reference edges in 128 sensor cycles |
| done | out | code valid, falls once start is low |
| overflow | out | count saturated or sensor ring stopped |

## Layout

![cdc_core layout](doc/cdc_core_layout.png)

`layout/cdc_core.py` draws cdc_core with gdstk from the kit's PCells, which KLayout makes one at a time (`make gds`, and `make layout-png` for the picture above). Each device's nets and sizes are read from the netlists, and LVS checks the result. The two ring blocks sit above one row of resistors, in which the R1 units of the two rings run as A BB AA ... BB A between dummies (A the sensor ring, B the reference ring), so both rings have their centroid at the row's centre. Neighbouring units of one ring share an n-well tied to that ring's n3, and the two rings' wells stand 1.8 um apart, as the kit's rule NW.b1 asks between nets. The kit's DRC deck cannot see that rule, so `make wells` measures it (design notes, Wells on different nets). Each ring's R2 stands in the gap beside its x unit. The reference chain runs the other way, so each ring's x and R2 sit under its own block, and both n3 nets carry equal wire. The reference array is a common-centroid array of unit tiles inside a dummy ring. Every trim unit has the same wiring and its own switch pair under its cells, so each floating plate node carries 5.2 to 5.4 fF of extracted wiring (the run of signoff/cdc_core.toml below). The supply's 1.2 pF decoupling is a MIM beside the bit inverters under the array (design notes, Decoupling on vdd).

| Figure | Value | Source |
|---|---|---|
| Area | 35,984 um2 | signoff/cdc_core.toml |
| DRC (kit's KLayout deck) | clean | signoff/cdc_core.toml |
| Closest n-wells on different nets (NW.b1) | 1.800 um, at least 1.8 um | `make wells` |
| LVS | 391 devices and 12 ports match | signoff/cdc_core.toml |
| Extracted wiring, C only | 4.16 pF in all, 0.36 fF on sns_x, 11.9 fF on the sensor ring's g1 | signoff/cdc_core.toml |
| Sensor frequency against the equation, 4 pF | -0.59 % (typ), -2.07 % (slow_cold), -2.75 % (fast_hot), limit 10 % | extracted, signoff/cdc_core.toml |
| Planted layout fault (a trim unit on the wrong bit) | caught by LVS | signoff/cdc_core.toml |

These come from the run of signoff/cdc_core.toml of commit 3bf904b (run build/signoff/cdc_core), which ends with SIGNOFF PASS, and the well spacing from `make wells` on the same GDS. The LVS device count is the schematic's, flat.

## Results

The figures below come from the clean-clone run of `.ci/run` on 2026-12-22 of commit c368083, in which signoff/corcdc.toml ends with SIGNOFF OPEN, and every failed item is on signoff/pending; the runs of commits b75cf37, a746e54 and 86d5faf read the same ring and conversion figures, and only the model bench's figures moved from the run of 86d5faf. Conversions run on the transistor schematic of both rings and the array with the counter, the view that the specification names for them, and every other ring row on the extracted netlist of the drawn core. Figures from single bench runs outside CI are named in the design notes and `doc/attempts.rst`. The drawn core has changed since that run (the resistor row's wells, the MIM decoupling on vdd, and each trim unit's shunt cell 0.02 um further from its unit's plate; design notes, Wells on different nets and Decoupling on vdd), and the rows on its extracted netlist in this table come from the earlier layout. On the present layout the model bench reads 1.040 % at fast_hot, over the row's 1 % (0.441 % at typ, 0.555 % at slow_cold), and the planted model fault, which that row judges, cannot count as caught, though with it the row read 7.33 to 7.91 % (extracted, clean-clone run of commit b4de874; signoff/pending, model_agreement).

| Row | Limit | Result | Source |
|---|---|---|---|
| Start-up, 1 and 10 pF | at most 20 cycles | 2 cycles for both rings at every corner, with the supply ramp and with a late en | extracted |
| Sensor frequency against the equation, 1, 4 and 10 pF | within 10 % | -2.37, -0.61 and -0.01 % at typ | extracted |
| Code minus 128 times the ring ratio | within 2 counts | +0.24 counts at 1 pF, +0.42 at 4 pF and -0.04 at 10 pF (code 639); the 10 pF conversion starts at 0.64 of the step ceiling, where it runs through with no stall, and took 39.6 CPU minutes (47.5 in the run of 86d5faf; attempts, Conversion at 10 pF within 60 CPU minutes) | schematic |
| Code at 4 pF against the ring ratio | within 1 % | +0.165 % (typ), +0.076 % (slow_cold), -0.253 % (fast_hot) | schematic |
| Ratio error after one-point trim | at most 1.5 % FS | 0.23 to 0.74 % FS at the twelve corner, supply and temperature points (worst typ, 0.9 V, 70 C) | extracted |
| Ratio error after trim, mismatch | at most 1.5 % FS | 0.24 to 0.57 % FS over ten samples at typ | extracted |
| Ratio error before trim, mismatch (reported) | no limit | 7.73 to 8.41 % FS at mid-code over the same samples | extracted |
| Trim range, smaller side | at least 15 % | 15.18 to 15.20 % | schematic of the array, by charge |
| Largest trim step | at most 1 % | 0.993 to 0.995 % | schematic of the array, by charge |
| Largest trim step from the reference ring's periods, own row | at most 1 % | 1.0077 % (typ), 1.0006 % (slow_cold), 0.9862 % (fast_hot), missed; the ring's steps fall by 4.1 to 6.1 % from code 0 to 31 (design notes, Trim law of the drawn array) | extracted |
| Trim range from the reference ring's periods, own row | at least 15 % | 15.18 % (typ), 15.11 % (slow_cold), 14.75 % (fast_hot), missed at fast_hot | extracted |
| Ring periods against C_ring, own row | at most 0.1 step | 0.059 (typ), 0.055 (slow_cold) and 0.108 (fast_hot) of a step, missed at fast_hot | extracted |
| INL after two-point calibration | at most 0.5 % FS | 0.10 % FS (slow_cold), 0.11 % FS (typ), 0.13 % FS (fast_hot) | extracted |
| Power, 10 pF | at most 80 uW | 23.2 uW | extracted |
| Start-up at 0.6 V (stretch) | at most 20 cycles | 2 cycles at 1 and 10 pF | extracted |
| Largest trim step over mismatch (own stretch row) | at most 1 % | 0.993 to 1.015 %, 1 of 10 samples over | schematic of the array |
| Planted header fault (header gate on en) | fails start-up | caught: the start-up row reads 23 to 109 cycles with the fault | extracted |
| Logic bench on the model, failed checks | 0 | 0 of 1,758 (16 back-to-back conversions at 4 pF average within 0.043 count of 128 f_ref/f_sns at all 32 codes) | model with counter, Icarus |
| Unknown outputs after reset | 0 bits | 0 | counter RTL, Icarus |
| Setup and hold slack of the routed counter, slow and fast Liberty, 5 % derate | at least 0 ns | 1299.39 ns and 0.117 ns, 6,330 um2 of cells | routed counter |
| Routing violations of the counter | 0 | 0 | routed counter |
| Planted counter fault (gate held 127 sensor cycles) | fails the logic bench | caught: 34 failed checks | model with counter |
| Model against transistors, f_ref/f_sns at 1, 4 and 10 pF | within 1 % | 0.405 % (typ), 0.532 % (slow_cold), 0.907 % (fast_hot), worst at 1 pF every time; the fit points read twelve sensor periods, and at fast_hot what is left of the rings' pull in the reading is about the margin (design notes, Model bench reading length) | model fitted from the extracted core, against the extracted core |
| Planted model fault (trim bits 3 and 4 exchanged at the array) | fails model agreement | caught: 7.90 % (typ), 7.77 % (slow_cold), 7.28 % (fast_hot) | model against the extracted core |
| Resolution a conversion at 4 pF (stretch) | no limit | 4.88 fF rms, one count's quantisation; the rings' noise adds 0.15 fF | estimate from .noise at typ |

The trim bench fits the sensor ring's offset c0 from its periods at 1, 4 and 10 pF: 24.5 to 33.8 fF over the twelve points on the drawn core, against the plan's 40 fF, of which the extracted wiring on sns_x is 0.52 fF and on the sensor ring's U1 gate 11.7 fF (linearity bench). The one-point trim reads mid-code and the code that the drawn unit law predicts from it, and reads one neighbour only where the law has not settled the choice (design notes, Trim search by prediction; Trim search without the neighbour's reading). 21 of the 22 trim runs read two codes. It chose code 9 at typ, 1 at slow_cold and 18 at fast_hot, as the earlier search did, so at slow_cold the 15 % range has one code left.

The reference ring's own steps are read by trim_period with the sensor ring held still by a 1 nF sensor, so that its edges do not beat with the reference ring through the supply. They fall from code 0 to 31 faster than C_ring by charge says, because the drawn wiring on each floating plate and on x raises an off unit's share, and the ring's offset moves by about 54 fF between typ and fast_hot. No count of fixed cells meets a 1 % step and a 15 % range at every corner, and a smaller shunt would let the off plates swing past the supply, so these rows stay listed after four attempts (attempts, Ring-period cross-check).

Every ring bench runs gear with the default trtol and chgtol = 1e-16, with KLU as the linear solver (design notes, Linear solver). Conversions run gear with chgtol = 3e-15 and a 160 ns ceiling between flips, chosen from a comparison at 4 pF, and at trtol = 1, which ngspice sets for a deck with XSPICE devices (design notes, trtol in the conversion deck; Conversions on the schematic). Every bench runs a point that stalls in ngspice ("timestep too small") again from its start with the step ceiling scaled by 0.8 and then 0.64 (design notes, Stalls on the drawn core; Why a stalled step never recovers). The 10 pF conversion stalls at the full ceiling and at 0.8 of it at the same places in every run, so it starts at 0.64, where it runs through (attempts, Conversion at 10 pF within 60 CPU minutes). In the run above 7 of the 43 ring runs met a stall once and then ran through. A trim-bench ratio may be off by 0.1 to 0.2 % from the bench's short windows, up to about 0.2 % FS at 10 pF (design notes, Ring-period windows of the trim bench).

The whole `.ci/run` took 84.0 minutes of wall time on 8 cores with nothing else on the machine: the build, the unit tests and signoff/cdc_core.toml about 3, the models configuration's spec check 63.3, and its three faults 17.9. That is within the plan's aim of 90 minutes and over the specification's aim of 30 (signoff/pending, ci_time; attempts, Whole CI run). The clean-clone run of commit 83adbaa, which changed only the logic bench's typical set and the docs, took 84.3 minutes (spec check 65.4, faults 15.7), read the same row figures, and its logic bench's worst mean of 16 back-to-back conversions was 0.043 count. The run of commit 86d5faf took 121.2 minutes, over the plan's limit of 120, mostly because the trim-bits fault reran the model bench at three corners in one ngspice session a corner, 41.9 minutes; the model bench now runs its five points two at a time in processes of their own (design notes, Model bench reading length), and the fault took 17.9. The ring benches on the extracted core took 336.2 CPU minutes, 59.9 of them the model bench, against the plan's 250 (signoff/pending, run_time; attempts, Run time). The host's load alone moves a bench's CPU by up to 30 %: the benches that did not change took 10 to 21 % less CPU than in the run of 86d5faf, trim_array aside. The conversions took 118.8 CPU minutes, 39.6 of them the 10 pF conversion. Each bench's time-out is its minutes in the configuration, at most 60.

| Bench | Runs | CPU minutes, c368083 | CPU minutes, 86d5faf | Longest run, c368083 |
|---|---|---|---|---|
| trim | 22 | 137.1 | 174.1 | 8.5 |
| convert | 5 | 118.8 | 137.2 | 39.6 (10 pF) |
| startup | 8 | 60.1 | 71.2 | 12.7 (typ, 10 pF, one stall) |
| model | 3 | 59.9 | 60.7 | 22.8 (fast_hot, one stall; 13.7 of wall time on two cores) |
| trim_period | 3 | 34.2 | 39.7 | 12.8 |
| linearity | 3 | 24.5 | 29.4 | 8.5 |
| frequency | 3 | 9.7 | 11.8 | 7.0 (10 pF, one stall) |
| power | 1 | 5.6 | 6.7 | 5.6 (one stall) |
| trim_array | 13 | 4.5 | 4.3 | 0.4 |
| flow | 1 | 3.5 | 3.9 | 3.5 |
| logic | 1 | 0.1 | 0.1 | 0.1 |

Earlier clean-clone runs: commit 86d5faf took 121.2 minutes (spec check 75.7, faults 41.9) on an idle machine; commit a746e54 took 90.2 minutes with two ngspice runs of our own beside it, and its 10 pF conversion ended at its time-out; commit 795bea7, on an idle machine, took 67.1 minutes before the model bench and its fault existed, and its 10 pF conversion finished after two stalls and reruns in 52 minutes. The clean-clone run of commit dc2d8dc, the first with the model bench, was stopped during its last fault run once its 10 pF conversion had timed out at 2.69 of its 2.70 ms, which the deck's new starting ceiling addresses (attempts, Conversion at 10 pF within 60 CPU minutes, attempt 4).

Conversions alone, in the run of commit c368083: 13.8 CPU minutes at 1 pF and 22.3 at 4 pF at typ, 20.7 at slow_cold and 22.4 at fast_hot, and 39.6 at 10 pF (in the run of 86d5faf 14.1, 24.4, 24.1, 27.0 and 47.5).

Outside CI the sensor ring's frequency deck ran at 1 pF on the extracted core at eight crossed corners (slow and cold, fast and hot at 0.9 V, the passives against the MOS corners, and sf and fs), with a copy of the deck at trtol 0.5. It stayed within -2.4 to -4.5 % of the equation at all of them, and x spanned -0.67 to 1.60 V at the widest (fs, 1.3 V, 70 C). The start-up bench at 1 pF ran at the same eight crossings: both rings started in 2 cycles in both cases at every one, with no stall. trim_array ran at the same crossings on the schematic of the array: range 15.17 to 15.20 % and largest step 0.993 to 0.995 %. The design review lists each crossing.

## Use

Two commands set up a fresh machine and run the IP. The first converts a 4 pF sensor at the typical corner, with both transistor rings and the counter in ngspice, and prints the code with the ring frequency ratio measured in the same run:

    make convert

The conversion runs on the transistor schematic of both rings and the array, the view that the specification names for conversions, with the counter in Icarus through d_cosim. Every 20 s it prints the simulated time against the conversion's expected length, the gate's phase (warming up, counting, done) and the sensor cycles since en, and it ends with code, done, overflow, the ring ratio over the gate, the code's error against 128 times that ratio and the conversion's energy. On a fresh clone it read code 257 against a ratio of 2.004505 (+0.42 counts) in 29 minutes of wall time on one core, 25.8 CPU minutes (run build/clone/build/convert of a fresh clone, design notes, Conversions on the schematic). It needs no `make gds`. `make short` runs the same conversion with a shorted sensor, which must end with overflow and done after 2047 reference edges; it read done = 1 and overflow = 1 at 7.246 ms after 110 CPU minutes (run build/lead/short, schematic), so it is a make target with its own configuration and not a CI row.

The second builds everything from source, runs the unit tests and then the whole sign-off:

    make check

Both need the machine's tools: ngspice 45 with d_cosim, Icarus Verilog 13, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME` (the counter's flow bench), GNU make, a python3 with venv (`make setup` makes the project's own environment in `.venv`, with numpy, gdstk and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/corcdc.toml` judges every row of the specification at every corner, conversions on the schematic of the rings and the array and every other ring row on the drawn core's extracted netlist, and `signoff run signoff/cdc_core.toml` checks the drawn core itself (DRC, LVS, extraction, one row and the layout fault). The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on `signoff/pending`, which lists each row not met and each part not built yet, with its reason.

Other targets: `make logic` runs the counter's own testbench and the logic bench around the real-number model (`model/cdc_core_model.sv`), `make flow` takes the counter through the kit's stock OpenROAD flow into `build/flow`, and `make plots` remakes the datasheet's plots from the sign-off run in `build/signoff/corcdc`.

## Files

| View | File |
|---|---|
| Ring (U1, U2, U3, R1, R2, header, buffer) | `circuits/cdc_ring.spice` |
| Reference capacitor and trim array | `circuits/cdc_ref_trim.spice` |
| Analog top | `circuits/cdc_core.spice` |
| Counter and its d_cosim wrapper | `rtl/cdc_counter.sv`, `rtl/cdc_counter_cosim.sv` |
| Real-number model of both rings, its typical parameters from the model bench | `model/cdc_core_model.sv`, `model/params_typ.svh` |
| Counter through the stock OpenROAD flow | `flow/` (script, configuration, constraints) |
| Logic bench and counter testbench | `tests/logic/` |
| Trim search, calibration, measurements | `corcdc/` |
| Benches | `benches/` (one ngspice deck or script each) |
| Layout script and its picture | `layout/cdc_core.py`, `layout/pcells.py`, `layout/plot.py` |
| Own n-well spacing check | `layout/wells.py` |
| Sign-off configurations and open items | `signoff/corcdc.toml`, `signoff/cdc_core.toml`, `signoff/pending` |
| Planted faults | `tests/faults/` |
| Datasheet and its plot script | `doc/datasheet.rst`, `doc/plots.py` |
| Design review, design notes and attempts | `doc/design_review.rst`, `doc/design_notes.rst`, `doc/attempts.rst` |
