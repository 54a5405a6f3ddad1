Bench notes
===========

Every figure below comes from the schematic of cdc_core at the typical corner
(tt, 1.0 V, 27 C) unless it says otherwise. Comparison runs are single ngspice
runs of both rings with the bench fixture and code 16, one thread each. The
ratio is f_ref/f_sns over the last settled periods of the record, and cost is
given in Newton iterations from ``rusage all``, because the CPU seconds of the
same run moved between 0.87 and 1.56 ms an iteration with the load that other
jobs put on the machine.

Gear stalls at the regenerative switch
--------------------------------------

Failure
   With gear and the default trtol of 7, runs stopped with "timestep too small"
   (trouble with node vdd) as soon as the step ceiling was raised. At 1 pF a
   10 ns or 50 ns ceiling stalled at 2.19 us, and at 10 pF every ceiling from
   2 ns to 4 ns stalled between 3.3 and 3.6 us. The stall time moved with any
   small change (KLU instead of the default solver let the 10 pF, 2 ns run
   through), so a run at a 1 ns ceiling can stall as well. Raising itl4 to 100,
   raising gmin, adding rshunt, loosening abstol, or replacing the ring
   decoupling by linear capacitors or R2 by an ideal resistor left the stall in
   place or only moved it.

Cause
   Found only in part. The state saved at the 1 pF stall shows the reference
   ring's U1 in the middle of its flip: a 7.6 ns step had been accepted with the
   first stage's output at 0.26 V and the later stages not yet moving, and every
   shorter step from there failed. The step before a flip is set by the
   truncation error of the charges, and with trtol = 7 the onset of the
   regenerative mode is too small to be seen in them until a step has already
   crossed it. Second-order gear
   damps a growing mode that it steps over, so such a step also lands the flip
   early. At 1 pF a 4 ns ceiling put the sensor period 3.3 % short and the
   reference period 1.8 % short, where 2 ns was within 0.03 %. A run at 4 ns
   showed one 382 ps step carrying the whole U1 stage, U2 and most of the x
   kick. The r3_cmc warnings of more than 9.9e9 V on the R2 unit's internal node
   are the diverging Newton iterates of such a step, not a real voltage.

Fix
   The ring benches run gear with trtol = 1. The tighter truncation test sees
   the onset in most flips, so the step shrinks before the flip. None of
   eleven ring runs with trtol = 1 and the default chgtol stalled (ceilings
   from 2 ns to 50 ns at 1, 4 and 10 pF, up to 14 us each), while trtol = 2 and
   trtol = 3 stalled. Looser
   charge tolerances (chgtol = 1e-13 and 1e-12) stalled or read the ratio 2 %
   off, and reltol = 1e-3 lost the reference edges, so reltol stays at 1e-4.

   trtol = 1 does not remove the stall in conversions. The 10 pF conversion at
   typical with a 4 ns ceiling (convert bench, run conv10, 1,326 s of CPU)
   stalled at 272.2 us with "timestep too small" and no trouble node, after
   1,199 reference flips and 242 sensor flips. The reference ring's clock was
   due to fall 6.6 ns later, and the step was still 3.75 ns. In every flip that
   passed, the step had fallen below 3 ns at least 5.3 ns before the reference
   clock edge (median 7.8 ns before a falling edge), so this flip was the tail
   of the same onset. The same conversion at R1 C/100 (run conv10b) stalled at
   74.27 us, 4 ns before a sensor clock edge, with steps of 0.77 to 1.3 ns
   before it, so a short step into the flip is not enough either. The 4 pF
   conversion of make convert and the shorted sensor of make short (924 us),
   both at 4 ns, ran through, so two stalls came in about 6,900 flips inside
   conversions with trtol = 1. The same 10 pF conversion with the default
   trtol and a 1 ns ceiling (run conv10_t7) ran through in 2,177 s and read
   code 633, 0.53 counts from 128 times the ratio, and the first sign-off's
   five conversions ran with that setting too.

   The convert bench therefore keeps the default trtol with a ceiling of
   R1 C/200 of the reference ring (1 ns at 100 kOhm), which reads the ratio
   within 0.012 % (table below), and the ring benches use trtol = 1 at
   R1 C/100. Each figure comes from one setting, and both are gear. The
   [spice] options stay at reltol = 1e-4 and gear, so the trim_array deck is
   not touched, and each ring deck sets trtol itself. With trtol = 1 no ring
   run of the trim, linearity, start-up, frequency or power benches stalled,
   nor any comparison run, in roughly 2,500 flips and about 80 ring start-ups,
   where the first sign-off's trim runs with the default stalled in 11 of 22
   runs. These counts are small, and neither setting has a measured stall
   rate.

   We did not find the root cause. One candidate, from reading ngspice's OSDI
   interface and not tested, is that an OSDI device evaluates at the last
   Newton iterate (CKTrhsOld) with no predictor, so after a step whose Newton
   iterates diverged (the r3_cmc warnings above) every shorter retry starts
   from the diverged voltages. That would explain why no step size recovers.
   The bench marks such a run unmeasured (see below), and the row fails.

Integration method and step ceiling
-----------------------------------

Failure
   Backward Euler read the ratio 0.20 % high at 1 pF with a 1 ns ceiling, and
   its periods 0.18 to 0.38 % long, at three times the iterations of gear. The
   trim and linearity benches reran a stalled gear point with backward Euler, so
   one figure could mix the two.

Cause
   A first-order method carries a period error of a few tenths of a percent at
   any practical step, far above the 0.05 % allowed to integration in a ratio.

Fix
   One method for every figure, gear, and no rerun. A stalled run makes the
   bench exit non-zero (trim, linearity, start-up) or leaves its figure missing
   (decks), so signoff fails the row. In the ring benches (trtol = 1) the step
   ceiling is R1 C/100 of the faster ring, C being the smaller of the sensor
   and the 2 pF reference, so it is 1 ns at 1 pF and 2 ns from 2 pF up at
   R1 = 100 kOhm. The convert bench uses R1 C/200 of the reference ring with
   the default trtol (previous note). Each bench
   computes it from R1 in one named constant (``R1`` in ringsim.py, which the
   start-up, trim and linearity benches import, and ``r1_nominal`` in each
   deck). The comparison below was made mostly at R1 C/50, before the stall
   above, and the rows marked chosen are at R1 C/100.

   The comparison against a tight reference run (gear, trtol = 7, ceiling
   0.25 ns at 1 pF and 0.5 ns at 4 and 10 pF):

   ======  ===========================  ==============  ==========
   Sensor  Method, ceiling              Ratio error     Iterations
   ======  ===========================  ==============  ==========
   1 pF    gear trtol 7, 1 ns           -0.005 %        42,276
   1 pF    gear trtol 7, 2 ns           -0.003 %        37,779
   1 pF    gear trtol 7, 4 ns           -1.51 %         29,617
   1 pF    backward Euler, 1 ns         +0.199 %        133,869
   1 pF    gear trtol 1, 1 ns (chosen)  -0.004 %        58,318
   1 pF    gear trtol 1, 2 ns           -0.008 %        52,624
   1 pF    gear trtol 1, 4 ns           -0.026 %        50,846
   1 pF    gear trtol 1, 50 ns          -0.087 %        51,841
   4 pF    gear trtol 1, 4 ns           -0.007 %        44,213
   4 pF    gear trtol 1, 2 ns (chosen)  -0.010 %        48,421
   10 pF   gear trtol 7, 1 ns           +0.012 %        62,974
   10 pF   gear trtol 1, 4 ns           -0.007 %        57,764
   10 pF   gear trtol 1, 2 ns (chosen)  -0.014 %        63,997
   10 pF   gear trtol 1, 10 ns          +0.028 %        55,190
   10 pF   trapezoidal trtol 1, 4 ns    -0.014 %        48,269
   ======  ===========================  ==============  ==========

   The 1 pF runs cover 6 us, the 4 pF runs 9 us and the 10 pF runs 14 us. The
   chosen setting holds the ratio within 0.015 % at all three sensors, which
   serves trim, linearity and frequency, and the convert bench's setting
   (trtol 7, 1 ns) reads within 0.012 % at 1 and 10 pF. Start-up judges periods
   against a 2 % window, so the same setting serves it with a wide margin.
   KLU and maxord = 3 saved nothing at 10 pF. Trapezoidal integration saved
   16 % of the iterations, but it would be a second method, so it is not used.

Where the time goes
-------------------

Failure
   The models configuration took 260 CPU minutes, and the start-up at fast_hot
   with 10 pF did not finish within signoff's 30 minutes (design review, review
   of the first landing, L4).

Cause
   Each flip of a ring costs about 60 accepted steps of 10 to 100 ps with
   trtol = 7, and about 130 with trtol = 1, with a third as many rejected ones.
   Steps of 10 to 100 ps fill the 2 ns before the clock edge, while U1 flips,
   and steps under 10 ps the 0.2 ns around it. Between flips a 1 ns ceiling set
   the steps. At 10 pF the reference ring flips five times
   for every sensor flip, so the edges set the cost of every bench once the
   ceiling follows R1 C. Removing the clock loads saved only 8 % of the
   iterations. The benches also ran much longer than their figures needed (20
   settled periods for a frequency, a fresh supply ramp for every trim trial,
   32 periods for every start-up).

Fix
   Records now end as soon as their figure is complete:

   * Ring frequencies for trim and linearity come from one period of settling
     after the 1 us ramp and two measured periods of each ring. The record is
     extended period by period until both rings show them, so it fits every
     corner.
   * A trim search runs in one ngspice process and one transient. Code 0 is
     measured from the ramp, and every later trial sets the trim pins while the
     rings run, skips one reference period and measures two. The sensor ring is
     measured once. The three sensor points and the untrimmed code share a
     second process, each point walking its codes the same way.
   * Start-up stops once both rings have settled in both cases. A ring that has
     not settled runs on until more than 21 of its own equation periods have
     passed after the start, so it still reads more than 20 cycles.
   * Frequency measures three settled periods and power averages over three
     sensor periods.

   The start-up at fast_hot with 10 pF, which took 28.4 minutes for its two
   cases at the review, took 220 s of CPU here, both rings settling in 2
   cycles.

CPU time by bench
-----------------

Each bench prints cpu_seconds: the command benches from the process times of
the script and its ngspice, the decks from ngspice's analysis time.

=====================  =======================  ===========
Bench                  Run (typical unless      CPU seconds
                       named)
=====================  =======================  ===========
frequency              1 pF                     21.9
frequency              4 pF                     42.6
frequency              10 pF                    72.6
power                  10 pF                    66.4
startup                1 pF                     79.9
startup                10 pF                    166.9
startup                fast_hot, 10 pF          220.0
startup (low_supply)   1 pF, 0.6 V              54.9
startup (low_supply)   10 pF, 0.6 V             116.4
convert                4 pF (make convert)      882.8
convert                10 pF, stalled at        1,325.8
                       272 us (conv10)
startup, header fault  1 pF                     33.2
startup, header fault  1 pF, 0.6 V              28.7
linearity              five sensors             132.1
linearity              five sensors, R1 C/100   146.9
convert                1 pF, trtol 7, 1 ns      442.5
convert                4 pF, trtol 7, 1 ns      977.0
convert                10 pF, trtol 7, 1 ns     2,177.2
                       (conv10_t7)
trim                   1.0 V, 27 C (with the    183.8
                       untrimmed code)
trim                   slow_cold, 0.9 V, 0 C    157.7
trim                   fast_hot, 1.3 V, 70 C    180.6
trim                   1.0 V, 27 C, R1 C/100    165.7
=====================  =======================  ===========

All runs in the table used the R1 C/50 ceiling, and R1 C/100 added 9 to 11 %
to the iterations of the ring comparisons above. The ring runs moved between
0.87 and 1.56 ms an iteration with the machine's load.

The trim_array deck is not ours and keeps the [spice] options. Run with
trtol = 1 at typical it read step_pct 0.98659 and range_pct 15.2397, against
0.98743 and 15.2410 with the default, in about the same time (112 s and 104 s
of wall time).

Trim walk against fresh runs
----------------------------

The trim bench sets each trial's code while the rings run and measures the
reference ring after one period of settling. At typical, 1.0 V and 27 C, the
walked ratios at code 16 (reached from code 15) read 0.528247, 2.003045 and
4.941874 at 1, 4 and 10 pF, against 0.528303, 2.003093 and 4.941879 from the
linearity bench's own transients at code 16. The largest difference is
-0.011 % at 1 pF, inside the 0.05 % allowed to integration. The figures that
the trim bench printed there (ratio_error 0.762 % FS at code 15, untrimmed
1.292 % FS, offset 80.6 fF) and at slow_cold, 0.9 V and 0 C (4.924 % FS at
code 8, offset 162.5 fF) agree with the first sign-off's 4.91 % FS and
167 fF at that point. At fast_hot, 1.3 V and 70 C it chose code 25 in four
trials and read 0.655 % FS, offset 65.7 fF.

Header fault with the shorter start-up record
---------------------------------------------

The start-up bench now stops once both rings have settled, so we checked that
it is not blind to the planted header fault. With the patch applied to a copy
of the circuits, the bench at typical with 1 pF read 45 cycles for the sensor
ring and 23 for the reference ring in both cases, at 1.0 V and at 0.6 V, and
the startup row missed its 20 cycles as it must. Neither ring oscillates, so
the record runs 21.5 reference periods past each start and every cycle count
is the record's length in the ring's own equation periods.

Whole models configuration
--------------------------

From the runs above, with the ring benches scaled by 1.1 for the R1 C/100
ceiling, we expect the models configuration to take about 220 CPU minutes,
against 260 before and 120 allowed. The estimate has not been checked by a
whole run.

==========  ==================================================  ===========
Bench       Runs                                                CPU minutes
==========  ==================================================  ===========
convert     1 pF, 4 pF and 10 pF at typical, 4 pF at the other  93
            two corners (1 pF at 443 s, 4 pF at 977 s,
            10 pF at 2,177 s)
trim        12 supply and temperature points, 10 samples        69
trim_array  3 corners, 10 samples (about 108 s each)            23
startup     6 rows, 2 at 0.6 V, 6 with the header fault         23
linearity   3 corners                                           7
frequency   1, 4 and 10 pF                                      3
power       10 pF                                               1
==========  ==================================================  ===========

The longest run is the 10 pF conversion at typical, 36 minutes, and each 4 pF
conversion takes about 16. Both are over the 10 minutes allowed to
a run, and the conversion bench has a 150-minute limit in signoff for the
shorted-sensor run below. A
conversion cannot be shortened, because the counter needs its 20 warm-up
cycles, 4 skipped and 128 gated sensor cycles, and at 10 pF the reference ring
flips about 1,500 times in that record. Every flip costs about 600 to 1,100
Newton iterations (the steps between flips counted in), at about 1 ms each,
so the remaining cost is set by the ring and its models, not by the benches:

* The trim array's devices take about 30 % of each iteration (a run with the
  array replaced by one linear capacitor took 41 s against 64 to 70 s for the
  same 58,000 iterations), and the rppd units about 20 % (ideal resistors).
* The clock loads, the sensor leads and the 10 Ohm supply resistance each
  changed the iteration count by 8 % or less.

Every record is counted in ring periods and every ceiling follows R1 C, so a
larger R1 leaves the number of flips and ceiling-limited steps of each bench
where it is, and its CPU should move little. U1's input would cross its
switching region four times more slowly at 400 kOhm, which may add steps to
each flip, and we have not run it.

Shorted sensor
--------------

``make short`` runs one conversion at typical with the sensor shorted by
1 Ohm, so the sensor ring stops and the counter's 2047-edge watchdog must end
the conversion. It ran once with trtol = 1 and a 4 ns ceiling, before the
convert bench went back to the default trtol and 1 ns, under signoff's
90-minute limit for the convert bench. The counter ended with done = 1,
overflow = 1 and code = 2047 at 923.9 us, after 3,729 s (62 CPU minutes) of
ngspice analysis, with no stall in about 4,100 reference flips. signoff lists
both conversion rows as not measured for this run, because an overflow is no
code, and the make target checks done and overflow itself. With the 1 ns
ceiling that the convert bench now uses, about 700,000 more steps fall
between flips in that record, so the convert bench's limit in signoff is
150 minutes. That limit only stops a hung run, and the conversions of the
configuration take at most 36 minutes.
