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

The published rings used 0.5 V low-threshold devices. SG13G2 has one threshold for its core devices, so corcdc runs from 0.9 V and up. The timing node x swings from about -VDD/2 to 1.5 VDD, which the host must allow for at the `sns_x` pad.

## Interface

| Signal | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.3 V |
| en | in | both rings on, active high; low clears the counter's sequence |
| trim[4:0] | in | reference trim code, static |
| sns_drv | analog out | sensor plate driven by U2 |
| sns_x | analog | sensor timing node, swings beyond both rails |
| rst_n | in | counter reset, asynchronous, active low |
| start | in | conversion request, four-phase with done |
| code[10:0] | out | reference edges in 128 sensor cycles |
| done, overflow | out | code valid; count saturated or sensor ring stopped |

## Results

RESULTS_TABLE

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
