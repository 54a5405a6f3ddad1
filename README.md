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

The published rings used 0.5 V low-threshold devices. SG13G2 has one threshold for its sg13_lv devices, so corcdc runs from 0.9 V and up. The higher supply keeps the gain of U1 and the drive of U2 and U3 large enough that the delays which do not scale with the sensor stay a small part of the RC period, because those delays act as an offset that the one-point trim cannot remove. The timing node x swings beyond both rails: at fast_hot (1.3 V, 70 C) with an 8 pF sensor it spans -0.79 V to 1.74 V (schematic, ring run F3_fast_hot_1.3_70_8p of the offset study in the design notes). The host must allow for this at the `sns_x` pad, which must not conduct from -0.8 V to 1.5 VDD, and should keep en low between bursts of conversions. A trim change is made with en low, because a plate that is switched off while running keeps the level it had and is pushed past the rails (trim_period).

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

`layout/cdc_core.py` draws cdc_core with gdstk from the kit's PCells, which KLayout makes one at a time (`make gds`, and `make layout-png` for the picture above). Each device's nets and sizes are read from the netlists, and LVS checks the result. The two ring blocks sit above one row of resistors, in which the R1 and R2 units of the two rings are interleaved between dummies. The reference chain runs the other way, so each ring's x and R2 sit under its own block and both rings carry equal n3 wires. The reference array is a common-centroid array of unit tiles inside a dummy ring. Every trim unit has the same wiring and its own switch pair under its cells, so each floating plate node carries 5.3 to 5.5 fF of extracted wiring.

| Figure | Value | Source |
|---|---|---|
| Area | 37,503 um2 | signoff/cdc_core.toml |
| DRC (kit's KLayout deck) | clean | signoff/cdc_core.toml |
| LVS | 391 devices and 12 ports match | signoff/cdc_core.toml |
| Extracted wiring, C only | 4.19 pF in all, 0.52 fF on sns_x, 11.7 fF on the sensor ring's g1 | signoff/cdc_core.toml and the trim_period netlist |
| Sensor frequency against the equation, 4 pF | -0.61 % (typ) to -2.68 % (fast_hot), limit 10 % | extracted, signoff/cdc_core.toml |
| Planted layout fault (a trim unit on the wrong bit) | caught by LVS | signoff/cdc_core.toml |

These come from the clean-clone run of `.ci/run` on 2026-12-20 (commit 092ab05), in which signoff/cdc_core.toml ends with SIGNOFF PASS.

## Results

The figures below come from the same clean-clone run, in which signoff/corcdc.toml simulates the extracted netlist of the drawn core at the specification's corners. Where a row's runs stalled in ngspice ("timestep too small"), the row is unmeasured in this landing and stands on `signoff/pending`. Figures marked schematic come from runs of single benches named in the design notes and `doc/attempts.rst`.

| Row | Limit | Result | Source |
|---|---|---|---|
| Start-up, 1 and 10 pF | at most 20 cycles | unmeasured: four runs stalled, and the bench's probe of the U1 gate has no name in the extracted netlist | extracted |
| Sensor frequency against the equation | within 10 % | unmeasured at 1, 4 and 10 pF (stalls); -0.61 % at 4 pF in the analog configuration | extracted |
| Code minus 128 times the ring ratio | within 2 counts | unmeasured (stalls) | extracted |
| Code at 4 pF against the ring ratio | within 1 % | unmeasured (stalls) | extracted |
| Ratio error after one-point trim | at most 1.5 % FS | 0.70 % FS (fast_hot, 0.9 V, 70 C) and 0.45 % FS (fast_hot, 1.3 V, 70 C), the other ten points unmeasured | extracted |
| Ratio error after one-point trim | at most 1.5 % FS | 0.83, 0.62 and 0.25 % FS at slow_cold (0.9 V 0 C, 0.9 V 70 C, 1.3 V 70 C) | schematic, attempt 2 |
| Ratio error after trim, mismatch | at most 1.5 % FS | one sample of ten measured, the rest unmeasured | extracted |
| Trim range, smaller side | at least 15 % | 15.18 to 15.20 % | schematic, by charge |
| Largest trim step | at most 1 % | 0.993 to 0.994 % | schematic, by charge |
| Ring periods against C_ring, own row | at most 0.1 step | 0.057 step at typ; slow_cold and fast_hot gave no value | extracted |
| INL after two-point calibration | at most 0.5 % FS | unmeasured (stalls) | extracted |
| Power, 10 pF | at most 80 uW | unmeasured (stall); 23.5 uW in a backward-Euler run of the ring study | extracted, schematic |
| Start-up at 0.6 V (stretch) | at most 20 cycles | unmeasured | extracted |
| Largest trim step over mismatch (own stretch row) | at most 1 % | 0.993 to 1.015 %, 1 of 10 samples over | schematic |
| Model agreement, logic bench, flow, resolution | | not built yet | |

The sensor ring's offset c0, fitted from its periods, is 25.9 fF at typical and moves by at most 4.2 fF over supply and temperature at any corner (schematic, attempt 2), against 82 fF at typical and 167 fF at slow_cold, 0.9 V and 0 C in the first cut. The trim bench fitted 25.5 and 25.7 fF on the extracted core at fast_hot.

ngspice stalls on this core because a Newton iteration at a ring's regenerative switch diverges and the kit's Verilog-A models restart every shorter step from the diverged voltages (design notes, Cross-check stalls on the drawn core). A tighter truncation tolerance (trtol 0.5) ran through where trtol 1 stalled and read the same ratio within 0.003 %, which is how the next landing will carry these rows.

The models configuration took about 212 CPU minutes in that run, and its spec check 38.5 minutes of wall time on 8 cores, with many runs cut short by their stalls. The longest run was the 4 pF conversion at slow_cold, 27 minutes of CPU. Both are over the 120 CPU minutes and the 10 minutes a run that the project aims at.

| Bench | CPU minutes |
|---|---|
| trim | 106.9 |
| convert | 42.3 |
| trim_period | 20.1 |
| startup | 19.8 |
| linearity | 10.4 |
| power | 4.8 |
| trim_array | 4.3 |
| frequency | 3.5 |

Outside CI the sensor ring's frequency deck ran at 1 pF on the extracted core at eight crossed corners (slow and cold, fast and hot at 0.9 V, the passives against the MOS corners, and sf and fs), with a copy of the deck at trtol 0.5. It stayed within -2.4 to -4.5 % of the equation at all of them, and x spanned -0.67 to 1.60 V at the widest (fs, 1.3 V, 70 C). The design review lists each crossing.

## Use

Two commands set up a fresh machine and run the IP. The first converts a 4 pF sensor at the typical corner, with both transistor rings and the counter in ngspice, and prints the code with the ring frequency ratio measured in the same run:

    make convert

On the present design this conversion stops in ngspice with "timestep too small" before the counter is done, on the extracted core and on the schematic alike, so it ends without a code. The conversion rows are on `signoff/pending` for that reason, and the design notes record the runs.

The second builds everything from source, runs the unit tests and then the whole sign-off:

    make check

Both need the machine's tools: ngspice 45 with d_cosim, Icarus Verilog 13, KLayout, GNU make, a python3 with venv (`make setup` makes the project's own environment in `.venv`, with numpy, gdstk and pytest), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/corcdc.toml` judges every row of the specification at every corner on the drawn core's extracted netlist, and `signoff run signoff/cdc_core.toml` checks the drawn core itself (DRC, LVS, extraction, one row and the layout fault). The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is on `signoff/pending`, which lists each row not met and each part not built yet, with its reason.

## Files

| View | File |
|---|---|
| Ring (U1, U2, U3, R1, R2, header, buffer) | `circuits/cdc_ring.spice` |
| Reference capacitor and trim array | `circuits/cdc_ref_trim.spice` |
| Analog top | `circuits/cdc_core.spice` |
| Counter and its d_cosim wrapper | `rtl/cdc_counter.sv`, `rtl/cdc_counter_cosim.sv` |
| Trim search, calibration, measurements | `corcdc/` |
| Benches | `benches/` (one ngspice deck or script each) |
| Layout script and its picture | `layout/cdc_core.py`, `layout/pcells.py`, `layout/plot.py` |
| Sign-off configurations and open items | `signoff/corcdc.toml`, `signoff/cdc_core.toml`, `signoff/pending` |
| Planted faults | `tests/faults/` |
| Design review, design notes and attempts | `doc/design_review.rst`, `doc/design_notes.rst`, `doc/attempts.rst` |
