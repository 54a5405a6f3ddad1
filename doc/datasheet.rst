corcdc datasheet
================

corcdc is a capacitance-to-digital converter for a 1 to 10 pF capacitive
pressure sensor on IHP SG13G2 (sg13_lv devices). It runs from 0.9 to 1.3 V
over 0 to 70 C. Two matched RC-loaded three-inverter rings run side by side,
one loaded by the off-chip sensor and one by a 2.0 pF MIM reference with a
five-bit trim, and a counter counts reference-ring edges during 128
sensor-ring cycles. The code is therefore 128 f_ref/f_sns, which is
128 C_sensor/C_nom once both rings share their resistors, drivers and
parasitics. The ring follows *Comparison of Low Voltage Oscillators Designed
in 180 nm CMOS Technology for All-Optical Microsystems* (translated from
Turkish), section 2.1.3.

Every figure below names its view (schematic, extracted layout or model) and
the run that made it. "CI run" is the clean-clone run of ``.ci/run`` of
commit a746e54 on 2026-12-21, whose sign-off folder is
build/signoff/corcdc. The plots come from that folder through
``doc/plots.py``. "Model run" is the model bench in the clean-clone
run of commit c368083 on 2026-12-22, whose other figures read as in the CI
run.

Block diagram
-------------

::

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

Pins
----

============  ===========  ====================================================
Pin           Direction    Function
============  ===========  ====================================================
vdd, vss      supply       0.9 to 1.3 V
en            in           both rings on, active high; low clears the counter
trim[4:0]     in           reference trim code; change it with en low
sns_drv       analog out   sensor plate driven by U2
sns_x         analog       sensor timing node, swings beyond both rails
rst_n         in           counter reset, asynchronous, active low
start         in           conversion request, four-phase with done
code[10:0]    out          reference edges in 128 sensor cycles
done          out          code valid; falls once start is low
overflow      out          count saturated, or sensor ring stopped
============  ===========  ====================================================

Operation
---------

The host raises en, which starts both rings, and raises start. Each clock
domain of the counter waits 20 cycles of its own ring after en, the sensor
domain skips 4 more cycles and then opens a gate for exactly 128 sensor
cycles, and the reference domain counts its edges while the gate is open.
The gate crosses into the reference domain through a two-flop synchroniser,
so both of its edges are delayed alike and a code is within one count of
128 f_ref/f_sns. done rises with the code and falls once start is low. A
stopped sensor ring, or a count that reaches 2047, ends the conversion with
code 2047, overflow and done. While en is low both rings are off, their
clocks are held low and the counter's sequence is cleared.

While start is still high when a gate closes, which it is until the host
has seen done, the next gate opens on the same sensor edge. A request that
follows at once takes that gate, so back-to-back conversions cover the
sensor cycles without a gap and the sum of K codes is one count over 128 K
cycles, within about 1/K count of 128 K f_ref/f_sns. Such a gate opened up
to one handshake before its request. After a change of trim or sensor, drop
en, or drop the first conversion. If start stays low past a gate's end, the
gates stop and the next request starts afresh with the 4 skipped cycles.

The first conversion takes 152 sensor cycles from en (20 + 4 + 128), plus
the synchroniser's two reference cycles, and each back-to-back conversion
after it 128 sensor cycles.

Key parameters
--------------

Typical is tt, 1.0 V and 27 C. The range columns hold the worst of the
three process corners (typ; slow_cold, ss, 0.9 V, 0 C; fast_hot, ff, 1.3 V,
70 C) with the supply and temperature points that each row names.

==========================================  ========  ========  ========  ======  ==========================================
Parameter                                   Min       Typ       Max       Unit    Source
==========================================  ========  ========  ========  ======  ==========================================
Supply                                      0.9       1.0       1.3       V       specification
Temperature                                 0         27        70        C       specification
Sensor capacitance                          1                   10        pF      specification
Reference at mid-code (16), by charge       1.809     2.001     2.193     pF      schematic of the array, CI run (trim_array)
Trim range around mid-code, by charge       15.18               15.20     %       schematic of the array, CI run
Largest trim step, by charge                0.993               0.995     %       schematic of the array, CI run
Sensor ring, 1 pF                                     558                 kHz     extracted, CI run (frequency)
Sensor ring, 4 pF                                     141.9               kHz     extracted, CI run (frequency)
Sensor ring, 10 pF                                    57.1                kHz     extracted, CI run (frequency)
Sensor ring against the equation            -2.37               -0.01     %       extracted, CI run, typ, 1 to 10 pF
Start-up, both rings                                  2         2         cycles  extracted, CI run, 1 and 10 pF
Ratio error after one-point trim            0.23                0.74      % FS    extracted, CI run, 12 points
Ratio error after trim, mismatch            0.24                0.57      % FS    extracted, CI run, 10 samples at typ
Ratio error before trim, mismatch           7.73                8.41      % FS    extracted, CI run, 10 samples at typ
INL after two-point calibration             0.10                0.13      % FS    extracted, CI run
Code at 4 pF against 128 f_ref/f_sns        -0.25               +0.17     %       schematic with counter, CI run
Power, rings and buffers, 10 pF                       23.2                uW      extracted, CI run (power)
Conversion time from en, 1 pF                         0.32                ms      schematic with counter, CI run
Conversion time from en, 4 pF                         1.09                ms      schematic with counter, CI run
Conversion time from en, 10 pF                        2.70                ms      schematic with counter, run build/lead/c10/out
Energy a conversion, 1 pF                             7.5                 nJ      power times conversion time, see below
Energy a conversion, 4 pF                             25                  nJ      power times conversion time, see below
Energy a conversion, 10 pF                            63                  nJ      power times conversion time, see below
sns_x swing, 10 pF                          -0.79               1.74      V       extracted, CI run (startup), fast_hot
Model against transistors, f_ref/f_sns     -0.09               +0.91     %       model against extracted, model run, 1 to 10 pF
Resolution, one conversion at 4 pF, rms               4.88                fF      estimate from .noise, model run, typ
One count at 4 pF                                     16.9                fF      extracted, model run, typ
Counter area (cells)                                  6330                um2     routed counter, CI run (flow)
Counter power                               2.97                4.23      uW      routed counter, CI run (flow), see below
==========================================  ========  ========  ========  ======  ==========================================

At the top of the supply range U1's input NMOS of each ring is over the
kit's 1.6 V between any two terminals of a sg13_lv MOS. In the trim bench of
the clean-clone run of commit 161a02b on 2026-12-23 (extracted), the sensor
ring's reads 2.077 V gate to drain at fast_hot, 1.3 V, 70 C, and the worst
MOS reads 1.459 V at typ, 0.9 V, 70 C. That run shows every MOS within 1.6 V
at 0.9 V over 0 to 70 C at every corner with 1, 4 and 10 pF (at most
1.502 V, fast_hot), and at 1.0 V only at 27 C with 4 pF; it read no other
supply below 1.3 V. The row oxide_stress is open.

The ring power hardly follows the sensor: 23.1, 23.0 and 22.96 uW at 1, 4
and 10 pF on the schematic (design notes), so it is U1's quiescent current
while its input ramps and not C V^2 f. A conversion's energy is that power
times the conversion time (23.2 uW, extracted, times the times above), and
it grows with R1 C. The counter's power is
OpenSTA's vectorless estimate at the flow's Liberty corners (2.97 uW at
1.08 V and 125 C, 4.23 uW at 1.32 V and -40 C) with both clocks at their
constrained periods, and is listed apart from the rings.

Transfer curve
--------------

.. image:: transfer.png

128 f_ref/f_sns at trim code 16 from the linearity bench's ring frequencies
at 1, 2.5, 4, 7 and 10 pF (extracted, CI run). Before trim the reference
reads about 7 % large at typ, and the cap corners move it by about ±10 %
(1.809 to 2.193 pF by charge at fast_hot and slow_cold),
which the one-point trim takes out: it chose code 9 at typ, 1 at slow_cold
and 18 at fast_hot.

Ratio error over supply and temperature
---------------------------------------

.. image:: ratio_error.png

Ratio error is \|f_ref/f_sns - C_s/C_nom\| C_nom/9 pF, the worst of 1, 4 and
10 pF, after a one-point trim at 1.0 V, 27 C and 4 pF at the same corner
(extracted, CI run, trim bench). The worst point is typ at 0.9 V and 70 C,
0.74 % FS, against a limit of 1.5 % FS. The error left after trim is the
rings' offset c0 (24.5 to 33.8 fF fitted over the twelve points), which a
gain trim cannot remove, and its drift with supply and temperature, which
counts up to four times at 10 pF.

Trim law
--------

The reference is 143 fixed cap_cmim cells (11.2 fF each) across the
reference ring's capacitor and a five-bit array of 31 units. A unit is two
cells from x to its own plate node, one cell from that node to vss, and a
transmission gate to the driven plate. A set unit adds its two cells across
the capacitor. A clear unit floats behind its shunt and loads x by about
0.38 of a unit, so the capacitance that the ring sees at each code is::

   C_ring = (C_dx + C_xg) ln(1 + 2 C_dx/(C_dx + C_xg)) / ln 3

with C_dx the cells across and C_xg the clear units to ground
(``corcdc.trim.ring_cells``). By charge on the schematic of the array the
range is 15.18 to 15.20 % and the largest step 0.993 to 0.995 % (CI run).
As the extracted reference ring's own periods show them, with the sensor
ring held still, the largest step is 0.986 to 1.008 % and the range 14.75
to 15.18 %, which misses the specification's 1 % and 15 % at typ,
slow_cold and fast_hot respectively (signoff/pending; design notes, Trim law
of the drawn array).

Start-up and the sns_x node
---------------------------

Both rings settle within 2 cycles of a supply ramp and of a late en at
every corner with 1 and 10 pF, and at 0.6 V (extracted, CI run). The timing
node x swings beyond both rails, from about -VDD/2 to 1.5 VDD. At fast_hot
with 10 pF it spans -0.79 to 1.74 V on the sensor ring's U1 gate (extracted,
CI run, startup bench). The chip must give sns_x a pad that does not
conduct from -0.8 V to 1.5 VDD, and the host should keep en low between
bursts of conversions, so that the pad sees the swing only while
converting.

Why the supply is 0.9 V and up
------------------------------

The published rings ran from 0.5 V on low-threshold devices. SG13G2 has one
threshold for its sg13_lv devices, and at 0.5 V U1 would switch in weak
inversion. Its delay, and the delays of U2 and U3, do not scale with the
sensor, so they act as an offset capacitance that a one-point trim cannot
remove, and it drifts with supply and temperature. From 0.9 V the ratioed
stages of U1 switch in moderate inversion even at ss, 0.9 V and 0 C, and
the offset stays at 24.5 to 33.8 fF over the corners.

Trim and calibration
--------------------

The trim is a one-point gain trim at 1.0 V, 27 C and 4 pF, made once a
part on a tester, with the trim code stored by the host. The search reads
mid-code, predicts the code from the drawn unit law, reads it, and reads one
neighbour only where the law has not settled the choice::

   from corcdc.trim import averaged_ratio, balanced_target, search

   C_OFFSET = 25.9e-15  # sensor ring offset at typ

   # host stands for the tester's own driver of the pins
   def ratio_at(code):
       host.set_trim(code, en=False)         # change trim with en low
       host.enable()
       host.convert()                        # the first code after en is dropped
       return averaged_ratio([host.convert() for _ in range(16)])

   code = search(ratio_at, balanced_target(C_OFFSET), C_OFFSET).code

``averaged_ratio`` refuses a count of 2047 (overflow) or a reading that is
not an integer code. The sixteen conversions run back to back with en high,
so their gates follow on from each other and their mean is one long count.
In the logic bench on the real-number model, the mean of 16 back-to-back
conversions at 4 pF is within 0.043 count of 128 f_ref/f_sns at every one
of the 32 codes (model with the typical set of run build/m3_typ, logic
bench through ``make logic``). One count at 4 pF is 0.39 of
a trim step.

Two-point calibration at 1 and 10 pF then maps a code to capacitance::

   from corcdc.calibration import TwoPoint

   line = TwoPoint((1e-12, code_1pf / 128), (10e-12, code_10pf / 128))
   capacitance = line.estimate(code / 128)

With it the INL over 1, 2.5, 4, 7 and 10 pF is 0.10 to 0.13 % FS
(extracted, CI run, linearity bench).

Counter
-------

The counter goes through the kit's stock OpenROAD flow (``make flow``) with
clk_ref constrained at 2600 ns and clk_sns at 1600 ns, below the rings'
fastest periods on the extracted core, with 5 % derate at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners, and each crossing bounded by
one period of its destination clock. It routes with no violations, with
6330 um2 of cells and 75 flip-flops on a 24,618 um2 die. The worst setup
slack is 1299.4 ns and the worst hold slack 0.117 ns (routed counter, CI run,
flow bench). The kit has no Liberty below 1.08 V, so timing at 0.9 V is not
shown.

Real-number model
-----------------

``model/cdc_core_model.sv`` models both rings in one SystemVerilog module
with real numbers, for records too long for the transistors (the logic
bench's trims and back-to-back conversions). Each half period is::

   T/2 = R_EFF (C + C_OFFSET_SNS) ln 3                 (sensor ring)
   T/2 = R_EFF (C_ring(code) + C_OFFSET_REF) ln 3      (reference ring)

with C_ring(code) the drawn unit law with one cap_cmim cell by charge
(C_CELL) and the reference ring's extracted wiring, through the ring's
C_ring. The clocks are held low while en is low, and an unknown en or trim
drives them to x. The model has no start-up transient, no jitter and no
pulling between the rings.

The model bench fits it at each corner from block simulations of that
corner: R_EFF and C_OFFSET_SNS from the extracted sensor ring at 2 and 8 pF,
C_CELL from one cell alone by charge, and the wiring from the extracted
netlist. No parameter comes from the reference ring's period or the array
as a whole, so a wiring slip in the circuit shows as a disagreement. It
then compares f_ref/f_sns at code 16 with the extracted core at 1, 4 and
10 pF ("model run": the model bench in the clean-clone run of commit
c368083; the single-bench runs build/m3_* read the same):

==========  =======  ======  ==========  ==========  =========  =======  =======  =======
Corner      C_CELL   R_EFF   C_OFF_SNS   C_OFF_REF   C_ref(16)  1 pF     4 pF     10 pF
==========  =======  ======  ==========  ==========  =========  =======  =======  =======
typ         11.243   795.05  31.07       3.32        2.16008    +0.405   -0.094   +0.025
slow_cold   12.324   882.67  35.72       7.96        2.35339    +0.532   -0.003   +0.068
fast_hot    10.164   738.30  30.19       2.44        1.96683    +0.907   +0.348   +0.366
==========  =======  ======  ==========  ==========  =========  =======  =======  =======

C_CELL and the offsets in fF, R_EFF in kOhm, the reference at code 16 in pF
and the points in % of the transistors' ratio, against a limit of 1 %. The
1 pF point is the worst at every corner, because the sensor ring's period at
1 pF lies 0.4 to 0.6 % below the straight line through 2 and 8 pF, a
curvature that the equation's two parameters cannot follow. At fast_hot
the 0.093 % left to the limit is about what remains of the rings' pull in
the bench's twelve-period reading of the fit points. On the present drawn
core, whose trim units' shunt cells sit 0.02 um further out, the same bench
read +1.040 % at 1 pF at fast_hot, over the limit, with +0.441 % at typ
and +0.555 % at slow_cold (clean-clone run of commit b4de874); the row is
open. With trim bits 3 and 4
exchanged where cdc_core wires the array (a planted fault), the model misses
by 7.90 % at typ, 7.77 % at slow_cold and 7.28 % at fast_hot (model run's
fault check).

``model/params_typ.svh`` is the bench's typical set, which the logic bench
includes. For another corner, take the include that the bench writes in its
run folder (icarus/model_params.svh).

Resolution
----------

One conversion at 4 pF resolves about 4.88 fF rms at typ (model run,
estimate from .noise), and 5.33 and 4.47 fF at slow_cold and fast_hot, where
one count is 18.5 and 15.4 fF. This is an estimate: ngspice has no periodic noise
analysis and its devices make no noise in a transient. U1's input-referred
noise at its switching point comes from .noise (265 uV rms from 1 kHz to
100 GHz, on the ring's schematic), R1's kT/C on x is added (32 uV), and both
turn into 345 ppm of period jitter a period through the ramp's slope at the
switching point. Summed over the 128 sensor periods of the gate and the 239
reference periods that it counts, that is 0.009 count, 0.15 fF. One count
is 16.9 fF at 4 pF, and its quantisation, 4.88 fF rms, is what sets the
resolution. Flicker noise correlated over many periods, the noise of U2, U3
and the supply, and the pulling between the rings are left out (design
notes, Resolution estimate from .noise).
