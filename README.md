# corcdc

corcdc is a capacitance-to-digital converter for an optically powered implant on IHP SG13G2 with sg13_lv devices. It reads a 1 to 10 pF capacitive pressure sensor from a 0.9 to 1.3 V supply over 0 to 70 C.

Two matched RC-loaded three-inverter rings run side by side. The sensor ring carries the off-chip sensor between `sns_drv` and `sns_x`, and the reference ring carries a 2.0 pF MIM reference with a five-bit trim. Each ring runs at f = 1/(2 R1 C (0.405 R1/(R1+R2) + 0.693)), after *Comparison of Low Voltage Oscillators Designed in 180 nm CMOS Technology for All-Optical Microsystems* (translated from Turkish), section 2.1.3. A SystemVerilog counter counts reference-ring edges during 128 sensor-ring cycles, so the code is 128 f_ref/f_sns = 128 C_sensor/C_nom and grows linearly with the sensor.

```
            en  trim[4:0]
             |      |
   +---------v------|-----------------+        +--------------------+
   | sensor ring: header, U1 U2 U3,   |-clk_sns->                    |
   |   R1 R2, buffer                  |        |   cdc_counter      |-> code[10:0]
   |    sns_drv o----||----o sns_x    |        |   (SystemVerilog)  |-> done
   | reference ring: the same, with   |-clk_ref->                    |-> overflow
   |   1.29 pF fixed + 31 trim units  |        +---^-----^-----^----+
   +----------------------------------+          rst_n  start  en
                 cdc_core (transistors)
```

The published rings used 0.5 V low-threshold devices. SG13G2 has one threshold for its sg13_lv devices, so corcdc runs from 0.9 V and up. The higher supply keeps the gain of U1 and the drive of U2 and U3 large enough that the delays which do not scale with the sensor stay a small part of the RC period, because those delays act as an offset that the one-point trim cannot remove. The timing node x swings from about -VDD/2 to 1.5 VDD, which the host must allow for at the `sns_x` pad.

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

## Results

All figures below come from the schematic (no layout is drawn yet), simulated in ngspice at the specification's corners by the whole sign-off run, `make check` of this commit on a clean clone on 2026-12-19. The conversion rows run both transistor rings with the SystemVerilog counter through d_cosim.

| Row | Limit | Result | Conditions |
|---|---|---|---|
| Start-up, 1 and 10 pF | at most 20 cycles | 2 cycles | every corner, supply ramp and late en |
| Sensor frequency against the equation | within 10 % | -7.70 %, -2.63 %, -1.33 % | 1, 4, 10 pF, typ |
| Code minus 128 times the ring ratio | within 2 counts | -0.62, +0.63, +0.53 counts (codes 67, 257, 633) | 1, 4, 10 pF, typ |
| Code at 4 pF against the ring ratio | within 1 % | +0.24 %, -0.23 %, -0.16 % | typ, slow_cold, fast_hot |
| Ratio error after one-point trim | at most 1.5 % FS | 0.68 to 1.12 % FS, except 4.91 % FS at slow_cold 0.9 V 0 C and 2.14 % FS at slow_cold 0.9 V 70 C (not met) | 0.9 and 1.3 V, 0 and 70 C, every corner |
| Ratio error after trim, mismatch | at most 1.5 % FS | 0.71 to 0.99 % FS | 10 samples, typ |
| Ratio error before trim, mismatch (reported) | none | 0.97 to 1.72 % FS | 10 samples, typ |
| Trim range, smaller side | at least 15 % | 15.23 to 15.25 % | every corner, by charge |
| Largest trim step | at most 1 % | 0.985 to 0.988 % | every corner, by charge |
| INL after two-point calibration | at most 0.5 % FS | 0.083, 0.268, 0.082 % FS | typ, slow_cold, fast_hot |
| Power, 10 pF | at most 80 uW | 20.1 uW | typ |
| Start-up at 0.6 V (stretch) | at most 20 cycles | 2 cycles | typ |
| Largest trim step over mismatch (own stretch row) | at most 1 % | 0.986 to 1.005 %, 3 of 10 samples over | typ |
| Model agreement, logic bench, flow, resolution | | not built yet | |

The timing node swings beyond both rails. At fast_hot (1.3 V, 70 C) with a 10 pF sensor, x and the U1 gate peak at 1.91 V and fall to -0.59 V. At typical they span -0.47 V to 1.48 V. The host should therefore keep en low between conversions, and the `sns_x` pad must not conduct within -VDD/2 to 1.5 VDD.

The whole sign-off takes 38 minutes (260 CPU minutes) on 8 cores. The longest single run is the 10 pF conversion at typical, about 15 minutes. This is well over the 15 minutes planned, because the kit's transistor models cost about 1 ms a Newton iteration and the rings need a 1 ns step ceiling (see `doc/design_notes.rst`).

The ratio error after trim misses its limit at slow_cold and 0.9 V. The delays that do not scale with the sensor act as an offset of 82 fF at typical and 167 fF at slow_cold, and a one-point gain trim leaves their drift in place. The row stays open on `signoff/pending`, with the attempt recorded in `doc/attempts.rst`. Where a trim or linearity point stalled in ngspice with gear integration, the bench ran it again with backward Euler and printed that it did so. Such a point's ratio reads 0.1 to 0.4 % high.

## Use

Two commands set up a fresh machine and run the IP. The first converts a 4 pF sensor at the typical corner, with both transistor rings and the counter in ngspice, and prints the code with the ring frequency ratio measured in the same run:

    make convert

The second builds everything from source, runs the unit tests and then the whole sign-off:

    make check

Both need the machine's tools: ngspice 45 with d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with pip, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/corcdc.toml` judges every row of the specification at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on `signoff/pending`, which lists each row not met and each part not built yet, with its reason.

## Files

| View | File |
|---|---|
| Ring (U1, U2, U3, R1, R2, header, buffer) | `circuits/cdc_ring.spice` |
| Reference capacitor and trim array | `circuits/cdc_ref_trim.spice` |
| Analog top | `circuits/cdc_core.spice` |
| Counter and its d_cosim wrapper | `rtl/cdc_counter.sv`, `rtl/cdc_counter_cosim.sv` |
| Trim search, calibration, measurements | `corcdc/` |
| Benches | `benches/` (one ngspice deck or script each) |
| Sign-off configuration and open items | `signoff/corcdc.toml`, `signoff/pending` |
| Design review and design notes | `doc/design_review.rst`, `doc/design_notes.rst` |
