Design notes
============

Trim search interpolation
-------------------------

Failure
   With the ratio interpolated linearly between codes 0 and 31, the first trial
   landed on code 18 where code 15 was right (typical, 4 pF sensor, 40 fF offset),
   so that trial and its neighbour did not bracket the target. A second round
   still found the nearest code, but it used all six trials in 39 of the 93
   searches over the cap corners and a carry error of 0.6 unit. These figures
   come from the synthetic reference ring of the Python trim tests, not from the
   model, the schematic or a layout.

Cause
   The ratio falls as 1/C_ref, so against the code it bows by about two codes at
   mid-range.

Fix
   The search interpolates 1/ratio, which is affine in the code. The same 93
   searches then settle in three or four trials, each on the nearest code.

Missing edge among three edges
------------------------------

Failure
   With three edges and periods of T and 2T, the median of the two periods is
   1.5T and neither period lies outside 0.6 to 1.6 times it, so the missing edge
   went unseen. This was found by hand calculation.

Cause
   The median of an even count of periods is the mean of the two middle ones.

Fix
   A period is held against the lower middle value for the 1.6 limit and against
   the upper middle value for the 0.6 limit. With an odd count both are the
   median.

Trim from single counts
-----------------------

Failure
   With one count a trial and the target 0.3 count from the boundary between
   codes 15 and 16, the search on the synthetic reference ring chose the wrong
   code in 61 and 93 of 200 searches (one case each side of the boundary). In
   10 more it stopped on two adjacent codes that read alike, which the search
   rejects as a ratio that does not fall. With 128 averaged counts a trial all
   400 searches chose the nearest code.

Cause
   One step at 4 pF is about 2.5 counts, and each count carries up to one count
   of quantisation plus the count noise of the test.

Fix
   The product search takes the mean of many counts for each trial
   (averaged_ratio), and a reading whose ratio does not fall with the code stops
   the trim with an error.

Counter clock edges through adc_bridge
--------------------------------------

Failure
   The first d_cosim run of the counter, in the smoke deck with ideal pulse
   clocks of 450 ns and 910 ns and 1 ns edges (no transistors), read code 234
   with done at 74.8 us. The expected code is 258.84 and done comes at about
   143 us.

Cause
   adc_bridge reports x while its input lies between in_low and in_high. In
   Verilog both 0 to x and x to 1 are rising edges, so most clock edges were
   counted twice in both domains and the gate closed after about half its
   cycles.

Fix
   The d_cosim wrapper keeps the last known level of each input while the bridge
   reports x, which makes the bridge a Schmitt trigger switching at 0.7 VDD and
   0.3 VDD. The same deck then reads code 259 with done at 143.2 us, and a copy
   with 20 ns edges at 0.9 V reads 64 for the 227 ns sensor period (64.57
   expected).

Counter reset from a declaration
--------------------------------

Failure
   The first run of the logic testbench found all 13 outputs unknown during
   reset and after its release.

Cause
   The bench set rst_n and en low in their declarations, which makes no event.
   The Verilog flops clear on an edge of the clear, so a clear held low from time
   zero was never seen, where a real flop clears on the level.

Fix
   The bench asserts rst_n by a statement 1 ns after time zero, as a power-on
   reset would. For the same reason the d_cosim wrapper sets its first input
   levels one tick after time zero, so a deck may hold rst_n low from the start.

Trim step read from a coarse transient
--------------------------------------

Failure
   The first trim_array run at typical (schematic, by hand) used a 100 ps
   ceiling on the time step. It read the 15 to 16 carry at 0.9968% and the
   smallest step at 0.975%, where the settled value of every step is 0.9838%.
   With reltol=1e-4 the same deck read 1.032% and 0.911%.

Cause
   Each slot moves about 1.3 pC through the x source, and one trim step is
   about 0.02 pC of that. At 100 ps the trapezoid sum of i(vx) carried errors
   of a few tenths of a fC an edge (the rising and falling drv edges of code 0
   read 0.33 fC apart), which is a large share of the step. The error depends
   on the code, so it does not cancel in the step.

Fix
   The bench runs with a 20 ps ceiling. At typical a 10 ps run agrees within
   0.0004 on step_pct (0.04% of a step) and 0.001 on range_pct, with and
   without reltol=1e-4. One run of all 32 codes takes about 72 s.

Step limit at the 15 to 16 carry under mismatch
-----------------------------------------------

Failure
   Over 20 mismatch seeds at typical (schematic, by hand, mos_tt_mismatch and
   cap_typ_mismatch), step_pct exceeded 1.0% in 4 samples, at most 1.009%. The
   15 to 16 carry had a mean of 0.987% and a standard deviation of 0.0096% of
   C_mid, about 1% of a step. range_pct stayed within 15.236% to 15.254%.

Cause
   The unit area is set by the effective step. An effective step of 0.61 C_u at
   0.984% of 2.0 pF needs C_u = 32.3 fF, which is 21 um2 of cap_cmim. The kit
   gives each unit a sigma of 1%/sqrt(21), or 0.22%. The carry switches all 31
   units, so its sigma is sqrt(31) times that, 1.2% of a step, against 1.6% of
   headroom between the nominal step and the 1.0% limit. A larger unit would
   need a larger C_nom.

Fix
   None in this block yet. The range hardly moves under mismatch (standard
   deviation 0.005%), so the nominal step could move down to about 0.975%,
   which leaves range_pct near 15.1% and puts the carry about two sigma from
   the limit. A thermometer-coded upper bit would shorten the carry instead,
   at the cost of a decoder.

U1 lag on the slow timing ramp
------------------------------

Failure
   With U1 a single inverter (0.5 um and 1.5 um at L = 0.5 um), the sensor ring
   ran 10.4 % below the ring equation at 1 pF, typical, schematic (hand run with
   a 1 ns step), outside the 10 % of the specification. The delay from the U1
   gate crossing 0.5 V to drv crossing 0.5 V summed to 18 ns a period, 7 % of
   the 243 ns period.

Cause
   x decays through R1 at about 5 mV/ns where it crosses the U1 threshold, so a
   single stage with little overdrive charges the large U2 gate slowly. The
   delay does not scale with C, so it also acts as an offset capacitance of
   about 70 fF.

Fix
   U1 is three inverters of rising size (1/2 um, 0.5/1.2 um, 1.5/4 um, minimum
   length). The lag sum fell to 6 ns and the 1 pF error to -7.7 % (frequency
   bench, typical, schematic).

Time step and accuracy
----------------------

Failure
   The same ring read 4.22 MHz with a 10 ns step and 4.12 MHz with 1 ns, and
   reltol = 1e-3 moved the reference-to-sensor ratio by 1 % against a 0.5 ns,
   trtol = 1 reference (hand runs, typical, schematic).

Cause
   ngspice's default truncation-error tolerance (trtol = 7) lets the step grow
   across the slow x ramp, and the crossing of the U1 threshold is then
   interpolated late or early.

Fix
   Every simulation uses gear integration, reltol = 1e-4 and a 1 ns step
   ceiling. At fast_hot, 1 pF (linearity point, trim code 16, schematic) the
   ratio with a 1 ns ceiling is within 0.006 % of a 0.25 ns run, where backward
   Euler reads 0.1 to 0.36 % high and trapezoidal integration with a 2 ns
   ceiling 0.8 % high.

Time step stalls
----------------

Failure
   Runs stopped with "timestep too small" on the supply node at times that moved
   with every small change of load, step or tolerance: with a toggling
   sg13g2_dfrbp_1 as clock load, with the ring's MIM decoupling, and in the 10 pF
   start-up, 4 pF frequency and conversion runs (typical, schematic). rshunt and
   looser abstol or vntol moved the stall without removing it.

Cause
   Inside cdc_core the supply pin had almost no capacitance, only junctions,
   behind the bench's 10 Ohm. The state dumped at one stall showed the sensor
   ring's U1 switching at that instant, and with decoupling on vdd the two runs
   that stalled this way completed.

   A second kind of stall remained in the conversion runs. The state dumped at
   the stall showed the sensor ring's U1 switching, the regenerative moment when
   drv kicks x back onto the U1 gate, and Newton failed there at any step once
   the step before it had been 5 ns.

   The corner runs still stalled at the same moment, U1's output crossing
   mid-rail, in 9 of about 25 runs with a 2 ns ceiling. The kit's resistor
   model then warned of voltages over its vmax of 9.9e9 V, so Newton's
   iterates diverge there. Seven stalled runs were repeated with other
   settings: gear with a 1 ns ceiling passed five, trapezoidal integration with
   2 ns four, and backward Euler (gear, maxord = 1) six with 2 ns and all seven
   with 1 ns. A lone sensor ring with ideal resistors, no
   loads and no trim array still stalled, so no single part of the circuit is
   the cause.

Fix
   cdc_core carries 1.2 pF of NMOS gate from vdd to vss as its own supply
   decoupling, which removed the stalls named on vdd in the typical runs. The
   benches that need accuracy use gear with a 1 ns ceiling (previous note). The
   start-up bench uses backward Euler with a 2 ns ceiling, whose period error
   (0.8 % at fast_hot, 1 pF) is inside the 2 % settling window. In the first whole sign-off run
   the start-up, frequency and conversion decks ran through, but 11 of the 22
   trim runs stalled in one of their eleven points. The trim and linearity
   benches therefore run a stalled point once more with backward Euler and a
   1 ns ceiling, and print that they did. Such a point's ratio reads 0.1 to
   0.4 % high, up to 0.4 of a trim step. A run that still stalls is listed as unmeasured in
   signoff/pending. The ring's own decoupling on its
   switched supply is an NMOS gate too, and the clock load is the inverter pair
   below. The backward-Euler start-up and rerun were removed later, because a
   figure may not mix two integrators (Gear stalls at the regenerative switch,
   and Integration method and step ceiling).

Clock load
----------

Failure
   A toggling sg13g2_dfrbp_1 as clock load stalled the time step in the first
   start-up runs, before the supply decoupling was added.

Cause
   Not separated from the stall above.

Fix
   The clock pin of sg13g2_dfrbp_1 is the gate of one inverter of sg13g2_inv_1's
   size, so two sg13g2_inv_1 in series stand in for it as the clock load.

Offset share of the trim target
-------------------------------

Failure
   The plan set the trim target at 4 pF to 128 (4 pF + c_off)/C_nom and
   expected the offset error to split between 1 and 10 pF. Worked through, that
   target leaves an error of exactly c_off at every sensor value, 1.11 % FS for
   a 100 fF offset. With no offset in the target the 10 pF point carries
   1.5 c_off (hand calculation, checked in the trim tests).

Cause
   After a gain trim the error grows linearly with the sensor, and only a
   fraction of the offset in the target makes it equal and opposite at the two
   ends.

Fix
   The target is 4 pF plus c_off (C1 + C2 - 8 pF)/(C1 + C2 + 2 c_off), about
   0.27 c_off, which leaves 0.89 c_off/9 pF at 1 and 10 pF. Between the two codes
   that bracket it, the trim keeps the one with the smaller predicted worst
   error.

Reference array
---------------

The reference is 143 fixed cells from x to drv and a five-bit array of 31
trim units, all drawn from one cap_cmim cell of 2.685 um square (11.2 fF).
A trim unit is two cells with their top plates on x and their bottom plates
on the unit's own plate node. Each unit has one more cell as a shunt from its
plate node to vss, with the shunt's top plate on the plate node. A set bit
ties its units' plate nodes to drv, each through the unit's own transmission
gate of two fingers, and a clear bit leaves them floating. The array holds
237 cells, drawn as one common-centroid array with a dummy ring.

The notes below, up to the drawn array, were made on the first sizing of 141
fixed cells with one switch a bit and estimated wire and plate loads, with
``signoff sim`` runs into ``build/h_array/``, all on the schematic. The
sizing moved to 143 cells once the estimates left the schematic (Array sized
on the schematic without estimated loads).

Off units pulled to vss
-----------------------

Failure
   With an off unit's plate held at vss, the reference ring's own period steps
   at typical were 1.39 % of the mid-code period from code 0 to 1, 1.16 % from
   15 to 16 and 0.99 % from 30 to 31, while the charge bench read 0.985 %.

Cause
   An off unit was C_u from x to ground, 31 units against 40 across at code 0.
   The bench weighted C_xg by the linear 0.39, which is 7 % wrong at that
   ratio, so its figure was an estimate that the ring did not follow.

Fix
   An off plate floats behind a shunt of one cell, half a unit. With the
   plate node's junctions and strap the off unit loads x by 0.376 C_u
   (``share_off``, trim_array at typ). trim_array now measures C_dx and C_xg
   by charge and prints range and step from C_ring. The ring's periods at six
   codes are checked against C_ring in the same run by trim_period.

   The new bench run on the old array (``old_typ``) reads C_ring steps of
   1.42 % at code 0, 1.19 % at the carry and 1.02 % at code 30 with mid-code
   at 1.944 pF, in line with the ring's own steps above. The new array costs
   0.30 ms of CPU an iteration in trim_array against 0.37 ms for the old one,
   because the five pull-downs are gone, although the array holds 235 cells
   instead of 111. The core's own benches were not rerun to compare.

Bit 0 switch against the carries
--------------------------------

Failure
   The first sizing, with bit 0 switched by one end finger, read steps that
   alternated by 0.3 to 0.5 % of a step with the code, and the 15 to 16 carry
   read 0.976 % against 0.969 % and 0.967 % beside it (``t1_typ``).

Cause
   A single finger puts a whole end diffusion (0.17 p) on the plate, where the
   shared drains of the wider bits put 0.095 p a unit. Bit 0 therefore had the
   largest share on x and the smallest on-off step.

Fix
   Every unit has two fingers with the plate on the shared drain, so every bit
   carries the same junction a unit. The steps then fall smoothly from 0.9937 %
   at code 0 to 0.9626 % at code 30 (``t2_typ``).

Charge bench time step
----------------------

Failure
   The charge bench took 72 s of CPU a run, because it needed a 20 ps ceiling.
   At 100 ps the trapezoid sum of i(vx) after the run misread the carry by
   1.3 % of a step.

Cause
   A sum of the saved current after the run is not the charge that the
   solver's own integration moved, and the error depends on the code.

Fix
   The source current is integrated on a 1 pF capacitor in the circuit, and
   the charge is read at quiet points. The figures hardly move with the step
   ceiling (first sizing, typ, gear, reltol = 1e-4):

   ========  ==========  ==============  =========  =======
   Ceiling   step_pct    step_min_pct    range_pct  CPU
   ========  ==========  ==============  =========  =======
   2 ns      0.98849     0.95500         15.053     8.1 s
   1 ns      0.98874     0.95500         15.053     9.5 s
   0.5 ns    0.98874     0.95516         15.053     10.0 s
   0.2 ns    0.98849     0.95506         15.053     16.2 s
   50 ps     0.98849     0.95522         15.053     43.1 s
   ========  ==========  ==============  =========  =======

   The bench keeps a 1 ns ceiling, 0.03 % of a step from the 50 ps run.
   A run takes 8 to 11 s of CPU.

Ring-period cross-check stalled with gear at 1 ns
-------------------------------------------------

Failure
   The first trim_period run at typ (gear, reltol = 1e-4, 1 ns ceiling) stopped
   with "timestep too small" on vdd at 7.79 us, so it gave no figure
   (``p1_typ``).

Cause
   The same stall at U1's regenerative switch that the ring's own benches
   meet (see the notes on time step stalls).

Fix
   The bench runs gear with a 0.5 ns ceiling. Two comparisons at typ, each
   on one deck and one array:

   ============================  ====================  ==================  ================  =======
   Run                           Method                Period at code 0    crosscheck_steps  CPU
   ============================  ====================  ==================  ================  =======
   ``tp_g025``                   gear, 0.25 ns         380.806 ns          0.0292            336 s
   ``p2_typ``                    gear, 0.5 ns          380.757 ns          0.0304            212 s
   ``tp_g05`` (5 us windows)     gear, 0.5 ns          383.237 ns          0.0214            287 s
   ``tp_be1`` (5 us windows)     backward Euler, 1 ns  384.181 ns          0.0062            453 s
   ============================  ====================  ==================  ================  =======

   The last two ran on the first sizing, with bit 0 on one finger. Gear at
   0.5 ns is within 0.013 % of 0.25 ns on the period and 0.001 step on the
   figure. At fast_hot the same pair (``p3_fast_hot``, ``tp_g025_fh``, 268 s
   and 412 s of CPU) agrees within 0.004 step at every code but 16, which
   reads -0.027 step at 0.5 ns and -0.044 step at 0.25 ns. That window
   follows the trim change, whose phase against the ring moves with the step
   (see the next note). Backward Euler reads every period 0.25 % long, which the fitted
   gain absorbs, at 1.6 times the cost. Its smaller residual at code 16 comes
   from a different phase of the trim change against the ring.

Off plates after a trim change while running
--------------------------------------------

Failure
   When the trim changed from 15 to 16 with the ring running, the four
   cleared plates left the rails by up to 397 mV at fast_hot, 1.3 V and 70 C,
   and the off switches carried peaks of 80 uA (``p2_fast_hot``). At typ they
   reached 332 mV below vss with 1.4 uA peaks and were still 290 mV out in the
   measured part of the window (``p2_typ``).

Cause
   A cleared plate keeps the level of drv at the moment its switch opens, and
   x is then anywhere in its swing, so the plate's swing is off centre by up
   to 0.64 vdd. Only the off switches' subthreshold current and the plate
   junctions bring it back, which takes many periods where they are weak.

Fix
   None in the array. The host changes the trim with en low, as the trim
   procedure already requires. The cross-check still meets its row with the
   change in the run (worst code 16, -0.030 step at typ and -0.027 at
   fast_hot), because the change settles for 1.2 us before the window is
   measured.

Low-code steps under mismatch
-----------------------------

Failure
   Over the 10 samples of trim_step_mismatch at typ (``t2_mc``), step_pct
   reached 1.0016 % and 1.0001 % in two samples, from the steps at codes 1 to
   2 and 7 to 8. The 15 to 16 carry stayed within 0.9505 to 0.9879 %.

Cause
   At a share of 0.376 the ring's step falls by 3.2 % of itself from code 0
   to code 31 (0.9937 % to 0.9626 % at typ). The range needs a mean step of
   at least 0.968 %, so the steps near code 0 sit within 0.6 % of a step of
   the limit. Their spread from unit mismatch is 0.3 % of a step for bit 0
   alone and about 1 % where eight units change, and 1.5 % at the carry.

Fix
   None yet. Moving the steps down by one fixed cell (0.56 %) would leave
   trim_range at about 15.02 % at fast_hot, too close to its limit for an
   estimate of the wiring. A smaller share would flatten the steps but swings
   the floating plate further beyond the rails.

Ring offset
-----------

These notes come from the rework of the ring for its offset c0 and the drift
of c0 with supply and temperature. c0 is fitted from the sensor-ring periods
at 2 and 8 pF (sensor model of the bench fixture), c0 = (8 T2 - 2 T8)/(T8 - T2)
pF. Unless a note says otherwise, a figure comes from the schematic of a lone
sensor ring behind the bench supply (10 Ohm and the core's supply decoupling),
simulated with gear, reltol = 1e-4 and the step ceiling given. A ceiling over
1 ns leaves an error of a few fF in c0 (Step ceiling scaled with R1), so
those figures compare designs only roughly. The exploration decks and their
logs are not kept in the project.

Ratioed first stage behind a minimum-length inverter
----------------------------------------------------

Failure
   With U1's first stage made ratioed (NMOS 1/0.2 um, PMOS load 0.5/1 um with
   its gate at vss) and the second stage left a minimum-length inverter, c0 of
   a ring at R1 = 100 kOhm and compact wiring on x still moved by 18 fF from
   1.0 V and 27 C to 0.9 V and 0 C at slow_cold (82.8 to 100.8 fF), against
   69 fF for the first cut's three inverters and 8 fF wanted. Step ceiling
   0.9 ns.

Cause
   The second stage switches near VDD/2 with both devices below threshold at
   slow_cold and 0.9 V, the same fault as the first cut's first stage. The
   ratioed stage's output also rests at its own switching point, about 0.1 V
   away from that of the inverter, so it must slew that far before the second
   stage moves.

Fix
   The second stage is a copy of the first. The pair then sits at one
   switching point and acts as one gain stage, and the same drift fell to
   9.9 fF (75.2 to 85.1 fF).

R1's own capacitance at 400 kOhm
--------------------------------

Failure
   With R1 raised to 400 kOhm as 20 units of 0.5/38.7 um, c0 at typical was
   54.3 fF where the delays alone should have fallen well under the 72 fF of
   the same ring at 100 kOhm. Step ceiling 3.6 ns.

Cause
   The kit's rppd carries 90 aF/um2 and 25 aF/um of edge to its body terminal,
   about 76 fF for the whole string at that length. Tied to vss it loads x as
   a distributed RC, which adds to the offset like any fixed capacitance on x
   and grows with R1.

Fix
   The body terminal of every R1 unit is tied to n3, the driven end, so the
   string's capacitance is charged by U3 instead of by R1. In layout that is
   an n-well under the resistor row tied to n3, and its junction to the
   substrate is estimated at 1.6 pF on n3. The same ring then read 32.8 fF.
   The well is new to the floorplan, and its rules and extraction are still
   to be checked when the layout is drawn.

Lag of the ratioed pair with the supply
---------------------------------------

Failure
   At R1 = 400 kOhm with the ratioed pair, c0 at slow_cold fell from 38.6 fF
   at 1.0 V and 27 C to 27.5 fF at 1.3 V and 70 C, a drift of -11.1 fF against
   8 fF. Step ceiling 3.6 ns.

Cause
   A run with U1 replaced by an ideal switch (a behavioural source, for
   analysis only) read 14.6 to 19.7 fF over the same points, so U1 still gave
   8 to 26 fF. The PMOS loads set the pair's current, which rises about 2.5
   times from 0.9 to 1.3 V, and with it the pair's bandwidth. Doubling both
   devices of the pair changed nothing (the load of each stage doubles too)
   and stalled 2 of 12 runs, and four stages in place of two read no better
   and stalled 4 of 12.

Fix
   R1 is 800 kOhm, which halves again the offset that a given lag makes. In
   cdc_core at a 1 ns ceiling the same drift is -3.5 fF (26.96 to 23.46 fF),
   and the largest drift of the row's points is -4.2 fF (Attempts on rows not
   met, ratio error, attempt 2).

Step ceiling scaled with R1
---------------------------

Failure
   With the ceiling scaled from 1 ns at 100 kOhm to 8 ns at 800 kOhm, 14 of
   30 cdc_core runs of the c0 table stalled with "timestep too small" on vdd,
   and the runs that ended read periods up to 10.7 ns short at 2 pF against a
   0.5 ns run (typical, 1.0 V, 27 C, lone ring).

Cause
   The error sits at U1's regenerative switch, which takes about a nanosecond
   whatever R1 is, so it does not shrink when the ramp slows. An error of a
   fixed time a period is an offset of its own, about 0.6 fF a nanosecond at
   800 kOhm. The stalls again named the rppd units beside x.

Fix
   Periods for c0 use a 1 ns ceiling. Against 0.5 ns the 2 pF periods at
   typical and slow_cold (1.0 V and 27 C, 0.9 V and 0 C, 1.3 V and 70 C) then
   agree within 0.36 ns, 0.2 fF of c0, where 2 ns left up to 3.2 ns and 4 ns
   up to 6.0 ns. At 1 ns, 4 of the 30 cdc_core runs still stalled, and each
   was run again with a 0.9 ns ceiling. Every bench keeps the first cut's
   ceiling (1 ns, and 2 ns with backward Euler for start-up) while its record
   grows with R1, because the scaled ceilings stalled (next note). A run at
   1 ns costs about eight times as many steps a period as the first cut's at
   100 kOhm, so the ceiling does not follow R1 C as was planned.

Long runs stall at 800 kOhm
---------------------------

Failure
   Every bench run of this design that covered hundreds of microseconds with
   a scaled ceiling stalled with "timestep too small" on vdd: the frequency
   deck at 10 pF (gear, 2 ns, at 100 us of 600 us), the power deck at 10 pF
   (gear, 2 ns, at 223 us) and the start-up deck at fast_hot and 10 pF
   (backward Euler, 8 ns, at 160 us of the supply-ramp case). The start-up
   deck at slow_cold and 1 pF stalled at 11 us of its ramp case (backward
   Euler, 8 ns), and its late-enable case showed 2 cycles for both rings. In
   the fast_hot trim run at 1.3 V and 70 C the 1 pF point stalled with gear
   at 1 ns and was rerun by the bench with backward Euler.

Cause
   The stall is the one of the first cut, at U1's switch, and a run meets it
   with a small chance at every step near an edge. At 800 kOhm a record is
   eight times longer than at 100 kOhm, and a coarse ceiling puts large steps
   right before the switch, which is where Newton failed in the first cut.

Fix
   The decks are back at the first cut's ceilings, and the runs above are
   listed as unmeasured. A copy of the frequency deck at 10 pF with a 1 ns
   ceiling ran through in 25 CPU minutes (-0.006 % against the equation), and
   a copy of the power deck at 10 pF with backward Euler at 2 ns in 21 CPU
   minutes (23.5 uW), both at typical. At those ceilings the frequency and power decks take
   about eight times the steps of the first cut at 10 pF, and the conversion
   deck more, so these benches need a cheaper and stall-free way to run
   before CI can carry them.

Benches and simulation settings
--------------------------------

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
Bottom-plate buses in the first array layout
--------------------------------------------

Failure
   The first drawing of the reference array placed the 204 cells of fixed part
   and trim units on a 12 x 17 common-centroid grid and ran one Metal4 bus a
   bottom-plate net (drv, bottom0 to bottom4) in the gap below every row, each
   across the whole row. DRC and LVS passed, but the extracted netlist
   (``signoff run`` of a scratch analog configuration, C only) carried 573 to
   653 fF of wiring on each trim bottom-plate net, 287 fF of it from bottom0 to
   bottom1 and 253 fF from bottom0 to drv. One trim unit is 22.4 fF across and
   11.2 fF of shunt.

Cause
   Six buses at the minimum Metal4 pitch ran side by side over about 900 um of
   rows, and a bit's cells sat far apart by design. Bit 0 has two cells on
   opposite sides of the centre, so its wiring could never scale with its
   weight, and a floating off plate takes a share of every femtofarad on it.

Fix
   Each trim unit became a tile of its own: cells A and B on one bottom plate,
   the shunt cell S beside them with its top plate brought down onto that plate
   through a TopVia1, and the unit's own switch pair (one NMOS and one PMOS
   finger) under A and B. Only drv, the supplies and the static trim and
   trim_b lines cross the rows, on Metal2 tracks that every tile sees alike,
   and every tile has a fixed cell on both sides. The 31 floating plates then
   carried 5.32 to 5.54 fF of wiring each, 0.68 to 1.06 fF of it to drv. The
   schematic has one switch pair a unit to match.

TopMetal1 inset of the small MIM cell
-------------------------------------

Failure
   The first tile drawing gave 450 TopMetal1 spacing errors and 31 TopVia1
   enclosure errors in the kit's DRC deck.

Cause
   The clearances were worked out for a top plate 0.4 um inside the MIM, as the
   kit's PCell draws it for a 4.585 um cell. For a 2.685 um cell it draws
   TopMetal1 from 0.08 to 2.6 um, so every clearance to a neighbour's top plate
   was 0.32 um short.

Fix
   The layout script takes the top plate's extent from one constant read off
   the PCell (0.08 to 2.6 um), the shunt cell sits 6.02 um after cell B, and the
   row's x bar starts 1.64 um above the cells' top plates. The 6.02 um keeps
   1.64 um of TopMetal1 from B's top plate, 0.42 um of TopMetal1 and 0.10 um of
   Metal5 round the TopVia1, and 0.24 um of Metal5 between the unit's plate and
   the shunt cell's, since both are wider than 0.39 um (M5.e).

Supply lines crossing on one metal
----------------------------------

Failure
   Two LVS runs of the drawn core reported vss shorted to other nets: first to
   both n3 wires and the reference drv, later to vdd.

Cause
   The resistor row's dummies were tied to vss by a Metal4 line under the row
   that crossed the n3 verticals, and a Metal5 line that lay on the drv lane.
   Later the vss line under the array crossed the vdd spine, both on Metal4.

Fix
   The dummies are joined on Metal1 above the row and reach the vss spine on
   Metal5 clear of the lanes, and the vss line under the array runs on Metal5.

Array sized on the schematic without estimated loads
----------------------------------------------------

Failure
   Once the estimated plate and wire loads left the schematic, because the
   schematic that LVS compares may hold no ideal elements, trim_array read
   step_pct 1.0059, 1.0062 and 1.0046 % at typ, slow_cold and fast_hot
   against the limit of 1 % (run ``build/lead/ta_*``, schematic), with
   range_pct near 15.36 %.

Cause
   The array had been sized with 1.5 fF of estimated load on each plate node.
   Without it an off unit's share falls, so every step grows.

Fix
   Two more fixed cells, 143 in all. The same bench then read range_pct
   15.189, 15.195 and 15.176 % and step_pct 0.9942, 0.9945 and 0.9929 % at typ,
   slow_cold and fast_hot, with mid-code at 2.001 pF at typ (runs
   ``build/lead/ta2_*``, schematic). The drawn array carries 5.2 to 5.4 fF of
   extracted wiring on each plate node instead (the sign-off run of
   signoff/cdc_core.toml of commit 3bf904b). The ring-period cross-check
   on the extracted core (below) measures what that does to the trim law.

Cross-check stalls on the drawn core
------------------------------------

Failure
   trim_period on the extracted core at typ stopped with "timestep too small"
   on vdd at 92.46 us, with gear, trtol = 1 and a ceiling of R1 C/100 (16 ns).
   The same deck stalled at 92.46 us again with itl4 = 40, at 80 us with an
   8 ns ceiling and at 33 us with KLU (runs ``build/lead/stall2``).

Cause
   Before each stall the kit's rppd model warns that internal node voltages of
   several R1 units exceed 9.9e9 V, so a Newton iteration diverged. ngspice
   hands an OSDI device the previous iterate (``CKTrhsOld``) as its operating
   point and has no predictor for it, where its own built-in models extrapolate
   from their state history. Read in the ngspice source, not tested: after a
   rejected step every shorter retry would then start from the diverged
   voltages, which fits a stall that no step size recovers from. The stall
   repeats at the same time on the same machine, so a run either stalls or
   does not.

Fix
   The cross-check deck takes trtol = 0.5, which ran through and read
   crosscheck_steps 0.0574 at typ on the extracted core (551 s of CPU, run
   ``build/lead/stall2/v_trtol05``). The fitted reference offset c0_ref was
   1.9 fF. The root cause is left in the simulator.

Step ceiling at 800 kOhm
------------------------

Failure
   The ring study found at 800 kOhm that an 8 ns ceiling read 2 pF periods up
   to 10.7 ns short and that most runs stalled, with the default trtol of 7
   (Step ceiling scaled with R1, above), so the ceiling looked unable to
   follow R1 C.

Cause
   With trtol = 7 the truncation test lets a step run into U1's flip, which
   takes about a nanosecond whatever R1 is.

Fix
   None needed with trtol = 1. The frequency deck at 4 pF, typical, on the
   schematic with both rings read the reference-to-sensor ratio 2.00206 with a
   2 ns ceiling, 2.00211 with 8 ns and 2.00212 with 16 ns (R1 C/100), and the
   sensor frequency within 0.002 % over the three (runs build/lead/sweep, 101
   to 195 s of CPU, none stalled). The ring benches keep R1 C/100.

   On the extracted core the same frequency deck stalled at 6.34 us with
   trtol = 1, also with itl4 = 5 or 3, and ran through with trtol = 0.5 and
   0.25, which read -0.6099 and -0.6106 % against the equation where the
   analog configuration's run at trtol = 1 read -0.6068 % (runs
   build/lead/stall3). trtol = 0.5 about doubled the CPU.

Start-up probe on the extracted netlist
---------------------------------------

Failure
   In the whole run on the drawn core the start-up bench failed at typ and
   fast_hot with 1 pF, and at both 0.6 V points, on ngspice's ``wrdata`` line
   rather than in its transient (clean-clone run of commit 092ab05). Its other
   four runs stalled.

Cause
   The bench writes its own deck and saves ``v(xdut.xsns.g1)``, the U1 gate of
   the sensor ring. signoff renames such hierarchical probes in deck benches,
   where the extracted netlist calls that net ``xsns_g1``, but a command
   bench's own deck is passed as it is.

Fix
   The bench takes the probe's name from the netlist it is given
   (``corcdc.netlist.inner_node``: ``xsns_g1`` when the netlist is flat,
   ``xsns.g1`` when it keeps the ring's instance), and fails when neither is
   there. At typ on the extracted core the 1 pF runs then read 2 cycles for
   both rings in both cases, at 1.0 V and at 0.6 V (run build/sim_a).

Conversions at 800 kOhm
-----------------------

Failure
   The 4 pF conversion at typical stalled in ngspice ("timestep too small")
   before the counter was done: at 24 us on the extracted core with the
   default trtol (whole run), at 62.7 us on the schematic with the default
   trtol (run build/lead/conv_sch), and at 16.5 us on the extracted core with
   trtol = 0.5 (run build/lead/conv05, a private copy of the deck). All three
   conversions at typical and the 4 pF conversions at the other two corners
   stalled in the whole run.

Cause
   The same divergence at a ring's regenerative switch as in the other
   benches (Cross-check stalls on the drawn core). A conversion holds about
   two thousand ring switches, so a setting that carries a frequency run
   through still meets one that stalls.

Fix
   None yet. The conversion rows stay pending, and the README says that
   ``make convert`` ends without a code on this design.

   With chgtol = 1e-16 (Stalls on the drawn core) copies of the conversion
   deck ran through their first 150 us at typ with 4 and 10 pF and at
   fast_hot with 4 pF (runs exp/B_c4, exp/B_c10, exp/B_c4fh), but at 912 to
   1,200 s of CPU each: the extracted core costs about 23 ms of CPU an
   accepted time point (4.5 Newton iterations of 3.6 ms of device loading
   and 1 ms of factoring, 1,340 equations, ``rusage all`` of run exp/ru), and
   a conversion takes about 300 to 420 points a microsecond. A whole
   conversion is 132 sensor periods, 0.23 ms at 1 pF, 0.93 ms at 4 pF and
   2.3 ms at 10 pF, so about 1, 2 and 5 hours of CPU. The convert bench
   therefore ends at its time-out in the sign-off (10 minutes, since the
   top-level patience is 1 here, see Ring bench time-outs), and its rows are
   listed. ``make
   short`` needs 2047 reference periods, about 7.2 ms, and is not run on
   this design. The counter's testbench runs the watchdog on the RTL alone
   (clk_sns held, and stopped mid-gate), not with the transistor rings.

   One whole conversion has since run on the extracted core, outside CI: a
   copy of the convert deck at typ with 1 pF, the step ceiling raised from
   R1 2 pF/200 (8 ns) to 1 us and everything else as in the whole run of
   commit 6031249, default solver (run exp/cv/tnone). It read code 60, done
   = 1 and overflow = 0 at 330 us, against 128 times the ring ratio of
   60.716 over the same 128 sensor periods: -0.72 counts, inside the row's
   2 counts. It took 3,017 s of CPU for 300,428 time points, 28 % of them
   rejected, so the ceiling between flips was not what set the cost. Copies
   with ceilings of 8, 40 and 80 ns and with chgtol = 1e-15 were stopped
   unfinished after 28 minutes each, and one with the default chgtol stalled
   at 33 us. Because the code and the ratio come from the same waveforms,
   this figure does not depend on the integration error of the ring's
   period, but the ceiling of 1 us has no comparison behind it and is not
   used in the bench.

Stalls on the drawn core
------------------------

Failure
   In the whole run of the drawn core most ring runs stopped with "timestep
   too small" and gave no value (Cross-check stalls on the drawn core,
   Conversions at 800 kOhm). A stall repeats exactly: the 1 pF frequency run
   at typ stalled at 12.8492 us both in the whole run and in a private copy
   of its deck (run exp/v0, gear, trtol = 1).

Cause
   Newton fails at a ring's regenerative flip and, as far as read in the
   ngspice source, every shorter retry then starts from the diverged iterate
   (Cross-check stalls on the drawn core). The default charge tolerance
   chgtol is 10 fC, more than the few fC that U1's internal nodes hold, so
   their truncation error never limits the step, and the step runs into the
   flip unchecked. Raising trtol's weight (trtol = 1, 0.5) shrinks every
   step instead, which costs CPU everywhere and still missed some flips.

Fix
   All ring benches and conversions run gear with the default trtol and
   chgtol = 1e-16, so the U1 nodes' own truncation error cuts the step before
   the flip. Private copies of the whole run's decks on the extracted core at
   typ (runs exp/v*, exp/A_*, exp/B_*; A is trtol = 0.5, B is chgtol = 1e-16;
   conversion copies stopped at 150 us):

   ===========================  =======================  =======================
   run                          trtol = 0.5 (A)          chgtol = 1e-16 (B)
   ===========================  =======================  =======================
   frequency, 1 pF              -2.3714 %, 131 s         -2.3739 %, 142 s
   frequency, 4 pF              -0.6099 %, 270 s         -0.6110 %, 233 s
   frequency, 10 pF             -0.0896 %, 526 s         stalled at 79.3 us
   power, 10 pF                 ran through, 422 s       ran through, 379 s
   conversion 1 pF, 150 us      stalled at 118 us        no stall in 26 min
   conversion 4 pF, 150 us      stalled at 16.5 us       ran through, 1052 s
   conversion 10 pF, 150 us     hung at its start        ran through, 912 s
   conversion 4 pF fast_hot     ran through, 886 s       ran through, 1200 s
   trim_period fast_hot         stalled at 36.3 us       ran through, 713 s
   ===========================  =======================  =======================

   At 1 pF, trtol = 1 with chgtol = 1e-16 read -2.3774 % (215 s), trtol = 1
   with chgtol = 1e-15 -2.3747 % (157 s) and chgtol = 1e-17 -2.3760 %
   (162 s), so over six settings the figure moved by 0.006 % of frequency,
   and by 0.001 % at 4 pF between A and B: both are inside the 0.05 % that
   one integration method a figure must hold. A shunt capacitance on every
   node (cshunt = 1e-17) made the 1 pF run stall earlier, at 3.74 us, and
   ngspice's ``resume`` after a stall starts the run again from zero.

   B still stalled once in nine runs, so a bench runs a stalled point again
   from its start with the step ceiling scaled by 0.8, and by 0.64 the third
   time, with method and tolerances unchanged, and prints how many runs
   stalled (``stalled_runs``). A smaller ceiling only lowers the integration
   error. The start-up, trim and linearity benches do this in their own
   ngspice sessions, and the frequency, power and cross-check decks run
   through ``benches/deckrun.py``, which renders the deck on the netlist
   under test and reads only a run that reached its end, since signoff voids
   a deck's log that shows a stall.

   In the whole run of commit e76a38e, 7 of the 37 start-up, frequency,
   power, trim and linearity runs met a stall: the 10 pF start-up at typ and
   at fast_hot twice each (their third runs, at 0.64 of the ceiling, ran
   through), and the 10 pF frequency run, one trim point, two mismatch
   samples and the typ linearity run once. None stalled three times. The
   rerun of the 10 pF frequency run read -0.0906 % against the equation,
   where a trtol = 0.5 run at the full ceiling read -0.0896 %.

Why a stalled step never recovers
---------------------------------

Failure
   A ring run that stalls stops with "timestep too small" after the step has
   been cut from nanoseconds to the minimum, and no smaller ceiling, larger
   itl4 or gmin, node damping or shunt capacitance rescued the same point.

Cause
   Read in ngspice's source (a public copy of the current tree, functions
   NIiter, DCtran and OSDIload), and not tested by a rebuild of the 45 release
   installed here:

   - NIiter returns E_ITERLIM from inside its Newton loop, before the swap at
     the end of a pass, so the solution vector that the devices take as the
     previous solve still holds the last diverged iterate.
   - DCtran's branch for a failed step moves the time back, divides the step
     by eight and sets first order, and restores no solution vector. The next
     attempt starts in MODEINITPRED.
   - OSDIload passes that vector to every OSDI device as its previous solve
     and never reads MODEINITPRED, so an OSDI device has no predictor. The
     kit's PSP 103 MOS and r3_cmc resistors are OSDI devices, and neither uses
     $limit.

   So every shorter retry of a failed flip starts Newton from the diverged
   voltages (the r3_cmc warnings above 9.9e9 V are those iterates), which is
   why no step size recovers. No runtime option changes this: itl4 is raised
   to at least 100 in NIiter, itl3 is not read in a transient, and node
   damping acts only in an operating point. The predictor is a compile-time
   switch.

Fix
   None in the circuit, because the circuit is not at fault. The mitigation
   stays: chgtol = 1e-16 lets the U1 nodes' truncation error shorten the step
   before a flip, which makes a failed Newton step rare, and a run that stalls
   anyway runs again from its start with the ceiling scaled by 0.8 and then
   0.64 (Stalls on the drawn core).

Co-simulation hang in copies of the conversion deck
----------------------------------------------------

Failure
   Two of the nineteen conversion copies above (exp/A_c10, and a cshunt
   copy of exp/A_c4) never started their transient: ngspice sat at 1.5 s of
   CPU with both of its threads waiting on a futex.

Cause
   The copies were made from the whole run's rendered decks without the
   compiled counter that signoff places beside each deck, so Icarus could
   not open its input in any of them (run exp/L_typ_csens_1e-12 logs
   "Unable to open input file"). Most copies ran their rings on without a
   counter, and two hung in the co-simulation's start. The sign-off's own
   conversion runs have the counter and were not seen to hang.

Fix
   None needed in the product. The conversion copies above measure the
   rings' stalls and CPU time only; none of them gives a code. The 1 pF
   copy ran its whole 339 us record without a stall in 4,121 s of CPU.

Cross-check at fast_hot
-----------------------

Failure
   With chgtol = 1e-16 trim_period ran through at fast_hot (1.3 V, 70 C) on
   the extracted core and read 0.30 of a step (run exp/B_tpfh), against 0.057
   at typ (run build/sim_a, the same setting) and the row's 0.1. The worst
   residuals sit in the windows right after en rises (code 0, +0.21) and
   after the first trim changes (code 1, -0.30; code 16, +0.22).

Cause
   Off plates take many reference periods to settle after en rises or a
   trim bit changes at fast_hot: a plate pushed 0.2 to 0.4 V past a rail
   clips on its off switch's junction (236 mV below vss after en, 376 mV
   after a change, switch peaks 0.9 to 3.5 uA), and the ring's period moves
   until the plates have reached their periodic levels. The cross-check
   settles only two reference periods after each change. With a settling
   time of four periods the same run read 0.19 of a step, and codes 16, 30
   and 31 then agreed within 0.06 (run exp/S_tpfh); code 0 and code 1, the
   first two windows, kept +0.13 and -0.19. With eight periods it read 0.12
   of a step, codes 0 and 1 within 0.05 and code 15 the worst at +0.12 (run
   exp/S8_tpfh, 1,246 s of CPU). So most of the residual is settling, and
   what is left at eight periods was not separated from a real difference
   between the clipping ring and the charge measurement.

Fix
   The deck now settles for 20 reference periods in the two windows that
   follow a turn-off (code 0 after en, every unit off, and code 16, where
   bits 0 to 3 turn off) and for two in the others, where units only turn on
   and are driven through their switches. A run with 32 periods in those
   windows (run exp/tp6_fh, fast_hot, 1,638 s of CPU) showed where the
   period stops moving: code 0 falls from about 2,733 ns to 2,714.0 ns within
   15 periods of en, code 16 from about 3,215 ns to 3,206.4 ns within 11
   periods of its change, and codes 1, 15, 30 and 31 stay within 2 ns of
   their first full period.

   Settled, the cross-check still read 0.118 of a step at fast_hot, and the
   residuals form a bow rather than a settling tail: -0.069 and -0.040 at
   codes 0 and 1, +0.102 and +0.118 at codes 15 and 16, -0.040 and -0.071
   at codes 30 and 31. What is left is therefore a difference between the
   ring's period and C_ring by charge, and the row stays listed (attempts,
   Ring-period cross-check). The bench as committed (20 periods, KLU, the
   charge meter below) read 0.092 at typ, 0.076 at slow_cold and 0.121 at
   fast_hot (run exp/tp5, and the same in the whole run of commit 7dc5486),
   each with the same bow, largest at code 15 or 16. With two periods typ
   had read 0.057: there the settling had partly cancelled the bow.

   Three explanations were ruled out. The driven copy's C_ring holds within
   0.02 fF over the four pulse pairs of each long window (run exp/qw,
   fast_hot), so the charge reading does not drift. A U1 threshold anywhere
   from 0.3 to 0.7 VDD in place of VDD/2 in the law moved the worst
   residual by under 0.001 of a step at every corner (k = C_dx/C_tot spans
   only 0.87 to 1.0 over the six codes). Clipping does not explain it
   either: in steady state bit 0's off plate rises 140 mV above vdd at
   fast_hot, but at slow_cold it stays 104 to 122 mV inside both rails and
   the bow is still 0.076 of a step. The cause is not known. One difference
   left to test is the swing: the charge bench steps x from VDD/2 to
   1.5 VDD, while the ring's x runs from below vss to above vdd.

   A product trim at fast_hot must wait out this settling after en and after
   each change that turns units off, and the conversion's four skipped
   sensor cycles cover only about two reference periods at 1 pF, so the
   first conversion after en at fast_hot may read differently from later
   ones. The counts that a trim averages come from conversions back to back
   with en held high, which the model's logic bench is to check. Whole
   conversions on the transistors were not run for this.

Ring-period windows of the trim bench
-------------------------------------

Failure
   Copies of the ring deck at fast_hot, 4 pF, code 18, run from the supply
   ramp for 26 reference periods (runs exp/settle), showed two things that
   the trim bench's windows (one period of settling after the ramp or a trim
   change, two measured) do not average out. At 1.0 V and 27 C, the trim
   point, the reference period fell by 0.16 % over its first eight periods
   (3,272 to 3,266.9 ns, the mean of each pair of periods). At both 1.0 V
   and 1.3 V the sensor ring's successive periods differed by up to 0.19 %
   (6,351.7 to 6,363.8 ns at 1.3 V and 70 C) in a pattern that follows the
   reference ring's edges, while at 1.3 V and 70 C the reference period held
   within 0.03 % from its second period on.

Cause
   The two rings share the supply behind the bench's 10 Ohm, so each ring's
   edges move the other's next crossing a little, and a two-period window
   sees that beat. The settling at 1.0 V and 27 C is the off plates' (code
   18 has 13 units off), as in the cross-check. The frequency bench at
   10 pF, over three measured periods, moved by 0.075 %, of the same order:
   it read -0.09 % from the equation in the whole run of commit 6031249 and
   -0.015 % in that of commit 7dc5486, where only the linear solver
   differed (both on their rerun at 0.8 of the ceiling after a stall).

Fix
   None in this landing. A trim-bench ratio may be off by about 0.1 to 0.2 %
   from either cause, which is up to about 0.2 % FS at 10 pF, against
   measured errors of 0.23 to 0.74 % FS and the row's 1.5 % FS. Longer
   windows would remove it at a cost in CPU that the run-time target does
   not allow yet; the product itself counts over 128 sensor cycles.

Linear solver
-------------

Failure
   A 1 pF frequency run on the extracted core at typ took 109.0 s, of which
   ``rusage all`` counted 76.4 s of device loading and 2.9 s of solving; the
   other 30 s lay outside both.

Cause
   The extracted netlist has 1,340 equations, with 1,326 wiring capacitors
   and one inner node in each of its 314 MIM units, and the default sparse
   solver's work on it is part of those 30 s. How they split was not
   measured further.

Fix
   KLU (``.options klu``, in the [spice] options of both configurations).
   Measured on copies of the frequency deck on the extracted core at typ
   (runs exp/klu): at 1 pF the default solver took 109.0 s and KLU 86.2 s
   (76.4 and 70.5 s of loading, 30 and 14 s outside loading and solving),
   both 557,697 Hz (equation error -2.37389 against -2.37388 %) with 8,488
   and 8,493 time points; at 10 pF, where both copies stalled at the first
   ceiling as the whole run's first try had, KLU took 2.4 ms an iteration
   against 3.2 ms. Through signoff sim the 1 pF frequency run took 80.3 s
   against 111.8 s in the whole run of commit 6031249, with the same figure.

Charge meter level
------------------

Failure
   With KLU the cross-check's C_ring at code 0 at fast_hot read 1.53643 pF,
   against 1.53403 pF with the default solver in the same circuit at the
   same time (copies of the first window, runs exp/qm), 2.4 fF or 0.14 of a
   step.

Cause
   The charge meter (a current-controlled source into 1 pF) had 1e15 Ohm as
   its DC path. At the operating point the off switches' leakage through the
   drive source, 11.7 pA at fast_hot, set the meter's node at 11.7 kV, and
   the readings are differences of a few volts on that level through a
   1e-15 S conductance. The two solvers lost different amounts of it.

Fix
   1e11 Ohm, in the cross-check and in trim_array: the level stays near a
   volt, and the 0.1 s time constant leaks under 10 ppm of a charge within a
   reading. The same window then read 1.534025 pF with both solvers (within
   0.3 aF of each other), where the default solver with 1e15 Ohm had read
   1.534026 pF. The runs before KLU, and the figures they gave, used the
   default solver.

Cross-check deck through the deck runner
----------------------------------------

Failure
   In the whole run of commit e76a38e all three trim_period runs ended at
   once with "unknown subckt: xcopy ... cdc_ref_trim", so the cross-check
   gave no value.

Cause
   benches/deckrun.py put only the netlist under test in place of the
   schematic's include. The extracted netlist holds cdc_core alone, and the
   cross-check's driven copy of the array needs the schematic's
   cdc_ref_trim, which signoff's own deck rendering keeps. Its probes of
   ``xdut.xtrim.bottom0_0`` would also have missed, because signoff renames
   such names for deck benches and the runner did so only for the U1 gate.

Fix
   The runner includes the blocks that circuits/cdc_core.spice includes
   before the netlist under test, and names every ``xdut.INSTANCE.NODE``
   probe as the netlist has it (``corcdc.netlist.inner_node``). The three
   corners were run again after the whole run (run build/sim_tp), and the
   whole run of commit 6031249 read the same: 0.057, 0.084 and 0.30 of a
   step at typ, slow_cold and fast_hot.

Operating point of the charge bench
-----------------------------------

Failure
   At slow_cold, trim_array's operating point failed in dynamic and true gmin
   stepping and in source stepping, and ngspice's transient fallback found it
   with every off plate at 0.286 to 0.287 V (run build/p_ta0_sc, the deck
   before this change, and every one of its ten mismatch samples). At typ and
   fast_hot the operating point converged directly, with the plates at 7 and
   2 mV (runs build/p_ta0 and build/p_ta0_fh).

Cause
   Every bit is clear at the start of the walk, and a clear bit's plates have
   no DC path but the off switches' leakage. At slow_cold that leakage is too
   small for the stepping methods, and the plates' junctions then start from
   wherever the fallback stopped.

Fix
   The deck starts every plate at 0 V with ``.ic``, the level that a plate
   keeps when its switch opens with drv low, as every bit that clears later
   in the walk does. The operating point then converges at all three corners
   without the fallback (runs build/p_ta1_sc, build/p_ta1_typ and
   build/p_ta1_fh, schematic), and the figures hardly move:

   =========  ===================  ===================  ======================
   Corner     range_pct            step_pct             share_off
   =========  ===================  ===================  ======================
   typ        15.1894 (15.1894)    0.99416 (0.99414)    0.35083 (0.35083)
   slow_cold  15.198 (15.195)      0.99459 (0.99444)    0.34967 (0.35002)
   fast_hot   15.176 (15.176)      0.99293 (0.99294)    0.35072 (0.35073)
   =========  ===================  ===================  ======================

   The figures in brackets are from the deck before the change. The largest
   step over the ten mismatch samples at slow_cold moved from 1.0149 to
   1.0155 %.

Reference ring with the sensor ring held still
----------------------------------------------

Failure
   In the clean-clone run of commit 0a0bb45, trim_period at typ read the
   reference ring's step from code 0 to 1 as 1.030 % of the mid-code period
   and the carry from 15 to 16 as 0.923 %, where C_ring by charge in the same
   run stepped by 0.994 and 0.979 % (design review, Review of the drawn core).
   The bench read four nominal periods a code with the 10 pF sensor ring
   running beside it.

Cause
   The sensor ring's edges move the reference ring's crossings through the
   shared supply (Ring-period windows of the trim bench), and a window of a
   few periods sees that beat.

Fix
   trim_period holds the sensor ring still with a 1 nF sensor, whose first
   half period is near a millisecond, and fails if a sensor edge falls inside
   a measured window (``sensor_edges_measured``, 0 in every run below). The
   reference periods then hold within 0.04 ns from one period to the next in
   every settled window (run build/p_tp1, typ, extracted), and 4, 3 and 2
   periods of the same windows give the largest step and the range within
   0.0002 %. The bench settles for 2 nominal periods after a turn-on and 16
   after a turn-off, and measures 5 nominal periods, which hold at least
   three edges at the longest period (5.24 us, code 31 at slow_cold). The
   deck with 3 measured periods found only two edges there (run
   build/p_tp2_sc).

   The bench prints the step and range as the ring sees them (``step_pct``,
   the largest of the steps from 0 to 1, 15 to 16 and 30 to 31, and
   ``range_pct``, both relative to the period halfway between codes 0 and
   31), the same figures from C_ring by charge (``charge_step_pct``,
   ``charge_range_pct``) and the cross-check's residuals. The rows
   trim_period_step and trim_period_range hold the first two at every corner.
   Runs build/p_tp3_typ, build/p_tp3_sc and build/p_tp3_fh, extracted core:

   =========  ========  =========  ===========  ============  ==========  =====
   Corner     step_pct  range_pct  charge_step  charge_range  crosscheck  CPU
   =========  ========  =========  ===========  ============  ==========  =====
   typ        1.0077    15.182     0.9940       15.190        0.059       887 s
   slow_cold  1.0006    15.107     0.9945       15.195        0.055       764 s
   fast_hot   0.9862    14.746     0.9935       15.191        0.108       960 s
   =========  ========  =========  ===========  ============  ==========  =====

   Steps and ranges are in % of mid-code, the cross-check in steps.

   The carry's reading depends on where the four cleared plates were left
   when the trim changed from 15 to 16 with the ring running. At slow_cold,
   where the plates stay inside the rails and nothing pulls them back, code
   16 read 4,581.81 ns with 17 nominal periods of settling and 4,581.32 ns
   with 16 (runs build/p_tp2_sc and build/p_tp3_sc), a carry of 0.968 and
   0.957 %. The product changes the trim with en low.

Trim law of the drawn array
---------------------------

Failure
   With the sensor ring still, the reference ring's steps on the extracted
   core fall from code 0 to 31 by 4.5 % at typ, 4.1 % at slow_cold and
   6.1 % at fast_hot, while C_ring of the schematic array by charge falls
   by 2.4 to 2.5 % at every corner. The largest step reads over 1 % at typ
   and slow_cold, and the range under 15 % at fast_hot (table above).

Cause
   The reading is sound (previous note), so the uneven steps are the
   circuit's. A half period is R1 C_tot ln(1 + 2k), with k = C_dx/C_tot, and
   a unit that turns on adds to C_dx with the weight 2/((1 + 2k) ln 3), which
   falls as k rises. An off unit loads x by its share of C_xg, so k rises
   with the code, and the larger that share, the more the steps fall. A
   fixed delay, or a fixed capacitance that does not change k, adds an
   offset that scales every step alike. We worked the law by hand with the
   drawn parasitics and checked each part on a short simulation:

   - Plate wiring. Each drawn plate node carries 1.88 fF to x, 0.75 fF to
     drv and 2.8 fF to vss and the static lines (extracted, bit 0's unit).
     The hand calculation puts the off share at 0.380 instead of 0.351 and
     the fall of the steps at 3.2 % instead of 2.6 %. A copy of trim_array
     with those capacitors added to the schematic array read share_off
     0.380 and steps from 1.0276 to 0.9956 %, a fall of 3.1 % (run
     build/x_wired, typ).
   - x wiring. The extracted x node carries 73 fF to vss, about 20 fF to the
     static trim lines and 69 fF to drv, none of them in the schematic copy.
     Together they lower k at every code, and by hand calculation add 0.2 %
     to the fall (3.4 %). This part was not simulated alone.
   - The ring itself. The schematic core with the wired array and a still
     sensor ring read steps from 1.0474 to 1.0082 % at typ, a fall of 3.7 %,
     within 0.013 of a step of its own C_ring by charge after fitting gain
     and offset (run build/x_sch). At fast_hot the same circuit read 1.0294
     to 0.9755 %, a fall of 5.2 %, and 0.061 of a step from its charge, with
     bit 0's off plate rising 147 mV above vdd (run build/x_sch_fh). With
     a second shunt cell on every plate, whose plate then swung 0.97 V but
     still rose 119 mV above vdd, the ring read 0.056 of a step from its
     charge (run build/x_sch_fh2). What bends the ring beyond C_ring at
     fast_hot was therefore not separated.

   The ring's offset moves between corners as well. Fitted against the
   schematic copy, it is 1.9 fF at typ, 13.6 fF at slow_cold and 55.8 fF at
   fast_hot, so at fast_hot every step and the range read about 3 % smaller
   relative to charge than at typ.

Fix
   None in this landing. With 31 steps, a range of 15 % below mid-code needs
   a mean step of at least 0.968 %, so the largest step may be at most 1.033
   times the mean. The ring reads 1.029 at typ, 1.027 at slow_cold and
   1.037 at fast_hot. Even with a straight law, the offset's 3 % spread
   between typ and fast_hot would use up nearly all of that 3.3 %. So no
   count of fixed cells or size of the unit meets both rows at every
   corner. Typ needs the steps scaled down by at least 0.8 % and fast_hot needs
   them scaled up by 1.7 %.

   A smaller shunt straightens the law but lets the off plate follow x
   further. By hand calculation with the drawn wiring, a shunt of half a
   cell brings the fall to 1.95 % and the largest step to 1.011 times the
   mean, and no shunt to 0.6 % and 1.003, but the plate then follows x with
   0.71 and 0.85 of its swing instead of 0.61. At fast_hot bit 0's off plate
   at code 0 already swings 1.24 V and rises 140 mV above vdd (run
   build/p_tp3_fh). It would swing about 1.44 V with half a shunt and
   1.73 V with none, against a 1.3 V supply, on both its off switches.
   Neither shunt removes the offset's spread either. The array is not
   changed, and the rows trim_period_step and trim_period_range stay listed
   (attempts, Ring-period cross-check).

trtol in the conversion deck
----------------------------

Failure
   The convert deck was written for gear with the default trtol of 7, as the
   ring benches run, and the notes above give its conversions that setting.
   Every conversion log says instead "Reducing trtol to 1 for xspice 'A'
   devices".

Cause
   ngspice lowers trtol to 1 in any deck that holds XSPICE devices, here the
   bridges and the d_cosim counter, unless the variable xtrtol is set. Every
   conversion so far, on the schematic and on the extracted core, ran with
   trtol = 1.

Fix
   trtol = 7 was tried with ``set xtrtol=7`` on the 4 pF conversion at typ
   (chgtol = 1e-16, 160 ns ceiling, run build/exp/c4_t7). It stalled at
   4.7 us, its rerun at 0.8 of the ceiling stalled at 70.4 us, and the third
   run was stopped at 55 us. The deck now says ``set xtrtol=1``, which keeps
   the setting that every conversion ran with, and the log reads "Override
   trtol to 1".

Conversions on the schematic
----------------------------

A conversion is judged on the transistor schematic of the core's blocks.
cdc_ring and cdc_ref_trim are listed in the models configuration with a
schematic key alone, beside the drawn cdc_core, and the convert deck
instantiates them itself: the decoupling device, both rings and the array,
wired as circuits/cdc_core.spice wires them. ``signoff sim`` reports
"Schematic of cdc_ring, cdc_ref_trim" for the convert bench, while the
frequency bench still runs on the extracted cdc_core (run build/m_freq, 1 pF,
-2.37388 % against the equation, as in the whole run). The unit test
tests/test_convert_wiring.py maps the core's ports to the deck's nets and
compares every instance, its sub-circuit, node order and sizes, so the deck
cannot drift from the core.

The convert bench runs through benches/deckrun.py, which takes the blocks
from $SIGNOFF_NETLIST in place of the deck's includes and runs a stalled
conversion again from its start at 0.8 and then 0.64 of the step ceiling. The
deck pauses every 5 us of simulated time and prints the time against the
conversion's expected length, the gate's phase and the sensor cycles since en,
and it ends at done.

We compared settings on the 4 pF conversion at typ. Every run is gear with
trtol = 1 (previous note), reltol = 1e-4 from the [spice] options, KLU and a
160 ns ceiling between flips (R1 C_ref/10), with the change named. The code
error is the code minus 128 times the ring ratio measured from the same
waveforms over the gate. Time points and Newton iterations are from ngspice's
``rusage all``. CPU seconds moved with the load that other jobs put on the
machine. A run stopped to free a core, or stalled, has no code.

==================  =========================  ===============  =======  =======  ==========  ====  ========  ======
Run                 Change                     Outcome          CPU s    Points   Iterations  Code  Ratio     Error
==================  =========================  ===============  =======  =======  ==========  ====  ========  ======
build/exp/c4_base   chgtol 1e-16               stopped, 450 us  1,170    ..       ..          ..    ..        ..
build/exp/c4_chg15  chgtol 1e-15               done             1,951.7  360,846  1,084,654   257   2.004190  +0.464
build/exp/c4_chg3   chgtol 3e-15               done             1,618.5  291,002  915,613     257   2.004505  +0.423
build/exp/c4_rel3   chgtol 1e-16, reltol 1e-3  stalled, 95 us   ..       ..       ..          ..    ..        ..
build/exp/c4_t7     chgtol 1e-16, trtol 7      stalled, 4.7 us  ..       ..       ..          ..    ..        ..
==================  =========================  ===============  =======  =======  ==========  ====  ========  ======

The runs c4_base, c4_chg15 and c4_rel3 started together. After 22 minutes
c4_base (chgtol 1e-16) had reached 435 us and c4_chg15 (1e-15) 630 us, so the smaller charge
tolerance costs about 45 % more a microsecond. Earlier runs of the landed
deck, which differed only in the ceiling, give the same picture: with
chgtol 1e-16 an 8 ns ceiling took 3,477 s (code 257, ratio 2.0027, +0.66
counts) beside a CI run, and 160 ns 2,027 s on a lighter machine (code 257,
ratio 2.0043, +0.45 counts). At 3e-15 the ratio moved by 0.016 % from
1e-15 and the error by 0.04 counts, against the row's 2 counts, for 16 %
fewer iterations.

The ceiling hardly matters. In run build/exp/c4_chg3, 56 % of the 202,835
accepted points are steps under 100 ps, around the ring flips, and only 851
(0.4 %) are at the 160 ns ceiling. A flip costs about 85 accepted points, and
about 40 % as many are rejected, so the cost of a conversion follows its flips.

The bench therefore runs chgtol = 3e-15 with trtol = 1 and the 160 ns
ceiling. Whole conversions with that deck:

=========  ======  ============================  ====  ========  ======  =======  ================
Corner     Sensor  Run                           Code  Ratio     Error   Error %  CPU s
=========  ======  ============================  ====  ========  ======  =======  ================
typ        1 pF    build/m_c1                    65    0.505907  +0.244  +0.377   863.7
typ        4 pF    build/convert (make convert)  257   2.004505  +0.423  +0.165   1,545.5
typ        10 pF   build/exp/c10_chg3            ..    ..        ..      ..       3,600 (time-out)
slow_cold  4 pF    build/m_c4_sc                 234   1.826739  +0.177  +0.076   1,501.7
fast_hot   4 pF    build/m_c4_fh                 282   2.208718  -0.716  -0.253   1,661.5
=========  ======  ============================  ====  ========  ======  =======  ================

The error is in counts, and in percent of 128 times the ratio. The 4 pF
conversions took 25 to 28 CPU minutes at every corner and the 1 pF one 14, with
no stall. The 10 pF conversion gave no value. It ran at about 50 us of
simulated time a CPU minute, so a whole conversion costs about 55 CPU minutes,
but its first run stalled at 2.334 ms, its rerun at 77.3 us, and signoff's
60-minute time-out ended the third run at 565 us (attempts, Conversion at 10 pF
within 60 CPU minutes). That run used a copy of the deck that differs only in a
comment, through a copy of the configuration. The others ran on the
configuration as committed.

``make convert`` ran from a fresh clone of commit 043cec6 after ``make
setup``, without ``make gds``, since the convert bench no longer reads the
drawn core. It took 28 min 57 s of wall time on one core, beside two other
conversions and other jobs on the 8 cores, printed the simulated time and the
count every 20 s, and ended with the code, done, overflow, the ratio and the
error. It repeated run build/exp/c4_chg3 exactly (the same 291,002 time
points), as a conversion from a fresh start does.

signoff multiplies a bench's minutes by the configuration's top-level
patience, which neither configuration sets, so the convert bench's 60 minutes
are its time-out in CI (a bench of 0.05 minutes ended after 3 s in run
build/exp/patience). ``make short`` runs the same deck with a 1 Ohm sensor and needs
2,047 reference periods, about 7.2 ms and 12,000 flips, so at the rates above
it would take about two CPU hours and end at the time-out. It was not run.

Trim search by prediction
-------------------------

The one-point trim no longer measures both ends of the range. It reads
mid-code (16) first and predicts the code from the drawn unit law, the
reference capacitance that the ring sees at each code::

   C_ring = (C_dx + C_xg) ln(1 + 2 C_dx/(C_dx + C_xg)) / ln 3

C_dx counts the 143 fixed cells and two cells for every set unit, and C_xg
two thirds of a cell for every clear unit (its two cells in series with its
shunt cell), as circuits/cdc_ref_trim.spice draws them. The reading at
mid-code sets the cell's value as the ring sees it, so the drawn value and
the rings' gain error drop out, and the ring offset adds to both rings as in
the predicted error. The search then reads the predicted code, reads the
neighbour on the side that this reading points to, and keeps whichever of
the two bracketing codes has the smaller predicted worst error. The
neighbour is left unread where the law has already proved itself
(Trim search without the neighbour's reading). A reading
that misses by more than a step gets a new prediction through it, within
six readings in all. A target more than half a step beyond an end, a
reading that is missing, not a number or not positive, and a ratio that
does not fall as the code rises stop the trim with an error.

The law holds on the extracted core. The old search at typ (run
build/trim_before_typ, whose search is at 1.0 V and 27 C) read 2.211627,
1.629892, 2.002413 and 2.023243 at codes 0, 31, 9 and 8, and the law through
any one of these readings predicts the other three within 0.05 %, a
twentieth of a step.

Before and after at typ, at the row's four supply and temperature points
(runs build/trim_before_typ and build/trim_after_typ, extracted core, one
thread a run, the same host):

============  ==============  ==============  ==========  ===================
Point         Codes read,     Codes read,     Trim code   CPU seconds,
              before          after           and % FS    before and after
============  ==============  ==============  ==========  ===================
0.9 V, 0 C    0, 31, 9, 8     16, 9, 10       9, 0.5526   686.4, 536.6
1.3 V, 0 C    0, 31, 9, 8     16, 9, 10       9, 0.3582   689.0, 574.7
0.9 V, 70 C   0, 31, 9, 8     16, 9, 10       9, 0.7429   675.6, 578.4
1.3 V, 70 C   0, 31, 9, 8     16, 9, 10       9, 0.4781   668.6, 605.0
============  ==============  ==============  ==========  ===================

Every ratio at 1, 4 and 10 pF and every fitted offset read the same before
and after, since those points run in their own transients at the same code.
The four runs took 2,295 s against 2,720 s. The search's transient fell
from 17,736 to 12,790 time points and the whole run from 45,063 to 40,117
(11 %), so part of the 16 % in CPU is the host's load. The search's own
reading at code 9 is 2.003729 where the old walk read 2.002413, because the
walk now reaches code 9 from 16 rather than from 31 (Ring-period windows of
the trim bench), so predicted_error_pct_fs reads 0.2356 where it read
0.2954.

At slow_cold, 0.9 V and 0 C (run build/trim_after_slow_cold), where the code
lands at the low end of the range, the search read codes 16, 1 and 2 and
chose code 1, as the whole run of commit 7dc5486 did. The errors read
0.2474, 0.0679 and 0.4458 % FS at 1, 4 and 10 pF with an offset of
32.96 fF, where the whole run of commit e76a38e read 0.247, 0.068 and
0.446, and the run took 679.9 s. At fast_hot, 1.3 V and 70 C (run
build/trim_after_fast_hot) it read codes 16, 18 and 19 and chose code 18,
as that whole run did, and the errors read 0.1893, 0.0135 and 0.4910 % FS
with an offset of 28.01 fF in 518.9 s. The whole run of commit e76a38e read
0.460 at 10 pF there. The 10 pF point runs in its own transient at the same
code, so the search does not enter that difference, and the runs since
then differ in the linear solver (Ring-period windows of the trim bench).

At the trim point itself, typ, 1.0 V and 27 C (run build/trim_after_trimpoint),
the search read the same three codes and the untrimmed figure came from its
first reading: ratio_error 0.5157 % FS at code 9 and untrimmed_error
8.0653 % FS at code 16, offset 29.48 fF, in 637.0 s with one stall (the
10 pF point, at 58.1 us, ran again at 0.8 of the ceiling). The old search
read code 16 as a fifth reading in these runs, which the ten mismatch
samples repeat. Two mismatch samples at the trim point (run
build/trim_after_samples, beside the nominal run again, which met the same
stall) read codes 16, 9 and 8 and chose code 8 (0.3744 % FS, untrimmed
8.3997 % FS, 550.6 s), and codes 16, 9 and 10 and chose code 9 (0.4430 %
FS, untrimmed 7.9749 % FS, 509.7 s), inside the ranges that the whole run
of commit 7dc5486 read over its ten samples (0.24 to 0.57 and 7.7 to
8.4 % FS).

Start-up records and looks
--------------------------

The start-up count needs eight edges of each ring after the start (the five
settled periods that startup_cycles averages and the periods before them).
The bench looked first at eight periods of the slower ring after the start
and then one slower period at a time. Read on the records of run
build/ring_before_typ:

* With 10 pF, the late-en case ran to 142.6 us while its eighth sensor
  edge came at 121.3 us, because the sensor ring's first edge comes early
  after en. The ramp case's eighth edge came at 137.5 us against a record
  of 141.6 us.
* With 1 pF, the reference ring runs at 3.78 us against the 3.52 us of the
  nominal period, so the first look at 29.1 us saw seven edges and the
  record ran on a whole slower period to 32.6 us, for an eighth edge at
  30.2 us.

The first look now comes at six periods of the slower ring, and every later
look at the time that the edges seen so far give for the missing edges,
from each unsettled ring's last period, plus 0.15 of that period. A ring
that has not started, or has stopped for two of its periods, still runs to
the end of the record, so the planted header fault reads as before. Replayed
on the same records, the new looks end the two 10 pF cases at 140.1 and
124.0 us (ramp and late en) and the two 1 pF cases at 30.8 and 28.4 us,
against 141.6, 142.6, 32.6 and 30.1 us, and the 0.6 V cases where they
ended before.

Run again at typ (run build/startup_after_typ), the cases ended exactly at
the replayed times and every figure read as before: 2 cycles for both rings
in both cases, and the same peaks on x and the U1 gate. The 10 pF run fell
from 58,279 to 54,062 time points after its stall, which both runs meet at
76.0 us and which costs the same in both, and the 1 pF run from 26,825 to
25,074. CPU seconds (the first runs met a busier host, so the time points
are the fairer measure):

============================  ===========  ==========
Run, typ                      Before       After
============================  ===========  ==========
1 pF                          408.0        351.7
10 pF (one stall in both)     973.3        718.6
1 pF, 0.6 V                   302.0        299.3
10 pF, 0.6 V                  660.4        541.2
============================  ===========  ==========

The 0.6 V runs wrote the same records in both runs, to the byte, so their
1 and 18 % are the host's load alone.

Frequency record
----------------

The frequency deck measures four rising edges after two periods of
settling, and its record ran six nominal periods past the settling. It now
runs five, which still holds the fourth edge for a ring a quarter slower
than the nominal period (the extracted core at typ runs 2.4 % slow at
1 pF). The measured edges are the same, and at typ (runs
build/ring_before_typ and build/frequency_after_typ) every measurement read
the same to its last digit: -2.37388, -0.610959 and -0.0147032 % against
the equation at 1, 4 and 10 pF. The runs took 70.2, 154.3 and 441.6 s
against 93.4, 185.0 and 572.3 s, the 10 pF run in both with its stall at
54.7 us and a rerun at 0.8 of the ceiling. An eighth of the record is gone,
and the rest of the difference is the host's load.

The slowest ring that the deck meets is the 4 pF run of signoff/cdc_core.toml
at slow_cold, where R1 reads 876 kOhm. With the shorter record it read
-2.08477 % against the equation, as the whole run of commit 7dc5486 did
(-2.08 %), with its fourth edge at 38.66 us of a 50.28 us record (run
build/frequency_cdc_core_slow_cold, 136.2 s).

Ring bench time-outs
--------------------

A bench's minutes are its time-out, and a time-out is a failure. signoff
multiplies them by the configuration's top-level patience, which neither of
our configurations sets, so it is 1 (a 0.05-minute bench ended after 3 s in
run build/exp/patience). The time-out message's "(patience = 3 triples every
time-out)" is a hint at that key, not the value in force, as ``signoff help``
says, so it is no fault of signoff. The ring benches had 60 to 90 minutes. Each now has about three
times its longest measured run, which covers a stall and a full rerun at 0.8
of the ceiling on a host a third busier, and none has more than 60 minutes:

============  ==============================  ===========================  ========
Bench         Longest run measured            Run                          minutes
============  ==============================  ===========================  ========
startup       973 s, typ, 10 pF, one stall    build/ring_before_typ        45
trim          680 s, slow_cold, 0.9 V, 0 C    build/trim_after_slow_cold   36
linearity     8.2 min                         whole run of commit 7dc5486  30
frequency     572 s, typ, 10 pF, one stall    build/ring_before_typ        30
power         5.6 min                         whole run of commit 7dc5486  20
trim_period   16.0 min, fast_hot              build/p_tp3_fh               45
convert       2,851 s, 10 pF, at 0.64         clean-clone run of 86d5faf   60
model         1,368 s, fast_hot, one stall    clean-clone run of c368083   60
============  ==============================  ===========================  ========

In the whole run of commit 7dc5486 the longest start-up run took 12.6
minutes, trim 11.6 with the old search and frequency 7.0. The frequency
bench of signoff/cdc_core.toml (4 pF at the three corners) has 30 minutes.

Counter through the stock flow
------------------------------

The counter goes through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) by flow/run.sh, from flow/config.mk and flow/constraint.sdc. The
bench flow runs it in a work folder of its own on one thread and reads the
worst slacks and the area from the final stage's metrics, the violations from
detailed routing's metrics and the power from the final report's tables. Every
session loads the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty
corners, and the SDC derates cells and nets by 5 %, early and late.

The clocks are the rings at their fastest on the extracted core, from the
clean-clone sign-off run of commit 600e54b at fast_hot, rounded down because
the same run's trim bench shows both rings 2 to 3 % faster at 0 C than at
70 C (ff, 1.3 V):

=======  ====================================================  ===========
Clock    Fastest period measured                               Constrained
=======  ====================================================  ===========
clk_ref  2713.96 ns, code 0 (trim_period)                      2600 ns
clk_sns  1660.8 ns, 1 pF: 0.517965 of 3206.35 ns at code 16    1600 ns
         (linearity, trim_period)
=======  ====================================================  ===========

The rings are asynchronous, and every crossing ends on the first stage of a
two-flop synchroniser: gate and boundary into the reference domain, ref_ready
into the sensor domain, and start into both. Each crossing is bounded by
set_max_delay -ignore_clock_latency at one period of its destination clock,
with no hold check. Clock groups are not used, because they would drop these
bounds. en and rst_n clear the two release flops asynchronously and are bounded
like start. The outputs are bounded by half a reference period, since the
reader synchronises done and then reads code.

In run build/flow_sim (signoff sim, bench flow, 212 CPU seconds and 3 min 35 s
of wall time on a host at a load of 8, against 164 s in an earlier run of the
same design) the routed counter gave:

=========================  ==============================================
Figure                     Value
=========================  ==============================================
Worst setup slack          1299.40 ns (output bound, slow corner)
Worst hold slack           0.1145 ns (ref_release[0] to [1], fast corner)
Routing violations         0
Flip-flops                 62
Cell area                  5519.4 um2 (fill excluded)
Die                        148.54 um square, 22064 um2
Power                      3.44 uW fast, 2.43 uW slow
=========================  ==============================================

The longest register path takes 2.6 ns at the slow corner. A second run with
HOME unset (build/flow_nohome) gave the same netlist and DEF.

Note that the platform has no Liberty below 1.08 V, so the flow does not time
the counter at 0.9 V. Its final timing extracts one set of parasitics and uses
it at both corners, where sign-off would take maximum RC at the slow corner
and minimum RC at the fast one. The power is OpenSTA's vectorless estimate
with its default activity, at the Liberty corners' supplies and with both
clocks at their constrained periods. It is the counter's own.

Start synchronisers without a clock
-----------------------------------

Failure
   In the first run (build/flow_try) check_setup on the routed counter listed
   the D pins of ref_start_sync[0] and sns_start_sync[0] as unconstrained
   endpoints, and warned of three inputs and 13 outputs without a delay,
   although report_checks timed those paths against the set_max_delay bounds.

Cause
   A port without an input delay starts no clocked path, and OpenSTA's
   check_setup does not count a path-delay bound from such a port.

Fix
   The inputs and outputs get a zero delay against clk_ref, which only names
   a clock. The max-delay bounds with -ignore_clock_latency replace the timing
   it implies. check_setup on the routed counter of build/flow_sim is clean.

Counter testbench on the gate netlists
--------------------------------------

Failure
   tests/logic/cdc_counter_tb.sv, run in Icarus on the synthesised and the
   routed netlist of build/flow_sim with the platform's cell models, reports
   166 checks passed and 7 failed. In each overflow case code reads 0, or the
   count so far, when done rises, and 2047 after done has fallen. The RTL
   passes all 173.

Cause
   The bench reads code in the time step in which done rises. In zero-delay
   gate models the net of done settles a delta cycle before those of code,
   while in the RTL all three change in the same update.

Fix
   Nothing in the counter. A copy of the bench that also ran the RTL and
   compared the outputs at every falling reference edge (23,851 of them)
   found no difference on the routed netlist. A reader synchronises done, so
   it reads code cycles after the edge. The gate runs (build/flow_gls) are
   not part of any bench, and the logic bench could read code a short time
   after done rises.

Trim search without the neighbour's reading
-------------------------------------------

Failure
   The ring benches still took 329 CPU minutes in the clean-clone run of
   commit 600e54b, against the plan's 250, and the trim bench was 186 of
   them. Each of its 22 runs read three codes, and the third reading, a
   neighbour of the predicted code, cost about 50 s of a run's 450 to 700.

Cause
   The neighbour is read to bracket the target, but in 21 of those 22 runs
   the predicted code's own reading already settled the choice. The worst
   predicted error rises about ten times faster below the balanced target
   than above it (the 10 pF error against the 1 pF error), so a reading
   that lands above the target within most of a step wins against any
   neighbour below it.

Fix
   The search keeps a reading without its neighbour when two things hold.
   The law through the previous reading predicted this reading's change to
   within 10 % (LAW_TOLERANCE), and the neighbour across the target, moved
   a fifth of a step nearer the target than the law puts it (LAW_MARGIN),
   would still cost more. In the run of commit 600e54b the law read the
   one-step change 3.0 to 7.1 % short and the change from mid-code to the
   predicted code 1.4 to 3.9 % off, so both margins are two to three times
   what was seen. Read offline against that run's 22 trials, the rule keeps
   the same code in all 22 and reads the neighbour in one (mismatch sample
   1, which chose code 8). A ring whose steps are far off the law (a
   twentieth of them in the unit tests) still gets every reading. At typ
   the four supply and temperature points read codes 16 and 9, chose code
   9 and printed the same ratios and errors as before (run
   build/exp/trim_skip, signoff sim, extracted core, four runs beside one
   flow run), in 359 to 369 s of CPU each. In the clean-clone run of commit
   b75cf37 all 22 runs chose the codes of the run of commit 600e54b and
   printed the same figures, 21 of them from two readings (mismatch sample 1
   read three and chose code 8), and the trim bench took 135.5 CPU minutes
   against 186.1.

   Three other ways to cut the ring benches were measured and dropped, each
   against the unchanged trim bench in the same batch on the extracted core
   (runs build/exp/rt, the CI run's header and netlist, one thread a run).
   Looser charge tolerances stalled. chgtol = 1e-15 met three stalls at
   typ, 0.9 V and 0 C, one at fast_hot, 1.3 V and 70 C, and three in a row
   (no figure) at mismatch sample 10, and its ratios moved by up to
   0.35 %. 3e-15 stalled three times in a row at the first two points.
   Larger step ceilings (R1 C/50 and R1 C/25) moved the ratios by up to
   0.13 %, too much whatever they save. Their CPU, 452 to 561 s at the
   first two points, ran in a busier batch than the baselines' 374 and
   382 s, so it does not show the saving either way. Measuring one settled period instead
   of two, read offline from the CI run's own waveforms of every point,
   moved the ratio by -0.20 to +0.14 %, up to four times the 0.05 %
   allowed to integration.


Real-number model of the rings
------------------------------

model/cdc_core_model.sv gives each ring the specification's equation in the
ring's own form. A half period is r_eff (C_ring + c_offset) ln 3, taken afresh
at the start of every half period from csens and trim as they are then. The
sensor ring's C_ring is csens alone, so the fixture's 60 fF on sns_x lives in
c_offset_sns. The reference ring's C_ring is the drawn unit law (143 fixed
cells, two cells a unit and one shunt cell for an off unit) with c_cell, one
cap_cmim cell by charge, and the reference ring's extracted wiring, through
C_ring (see Reference ring's wiring in the model). Both rings share r_eff. While en is low both clocks are held low, as the buffer's
NOR holds them, and each ring makes its first rising edge one half period
after en rises. An unknown en, an unknown trim or a capacitance that gives no
positive half period drives the clock to x.

The model's parameters now come from the model bench at each corner (see
Model bench): R_EFF and C_OFFSET_SNS from the sensor ring, C_CELL from one
cell by charge, C_OFFSET_REF from C_OFFSET_SNS less the sensor lead's share,
and five wiring parameters of the reference ring from the extracted netlist.
model/params_typ.svh is the include that the bench wrote at typ in run
build/m3_typ, and the logic bench includes it.

The first cut had four parameters and took them by hand from the linearity
and trim_period benches of the clean-clone run of commit 600e54b: R_EFF
795.300 kOhm, C_OFFSET_SNS 31.34 fF, C_OFFSET_REF 2.076 fF and C_CELL
12.077 fF, the last from the reference ring's period at code 16. With them
the model's f_ref/f_sns at code 16 lay +0.52, -0.07, 0, +0.03 and +0.15 %
from the transistors' at 1, 2.5, 4, 7 and 10 pF, computed from the equation
by hand; the 4 pF point agreed by construction. That C_CELL was 7.3 % above
one cell by charge (11.256 fF in the same run), which the reference ring's
wiring explains (see Reference ring's wiring in the model).

The model has no start-up transient, no jitter and no pulling between the
rings. Its rings are exactly periodic, so a count depends only on where the
gate opens against the reference.

Logic testbench
---------------

tests/logic/cdc_logic_tb.sv runs cdc_counter on the model with the typical
set. Every expected code is 128 f_ref/f_sns from the model's own clocks, as
measured by the bench over the rising edges since en rose, and every
conversion also checks both ring periods against the equation to 1 ppm. The
host follows the four-phase handshake and reads code 20 ns after done rises,
because zero-delay gate models settle done a delta cycle before code (see
Counter testbench on the gate netlists). benches/logic.py compiles and runs it
and prints failures, unknown_outputs, checks, two averaging figures and
cpu_seconds. ``make logic`` runs the counter's own testbench and then this
bench, and fails unless failures and unknown_outputs are 0.

==============================  ===============================================
Case                            Checked
==============================  ===============================================
Reset                           no x or z on code, done and overflow in reset,
                                after its release and with the rings running
Sensor range                    1, 2.5, 4, 7 and 10 pF at code 16, within one
                                count
Trim ends                       1, 4 and 10 pF at codes 0 and 31
Shortest start low              four conversions at 1 and at 10 pF, start
                                rising in the time step in which done falls
Average at the trim point       16 such conversions at 4 pF and code 16, mean
                                within 0.1 count
en low mid-gate                 outputs and gate cleared, no done after en
                                rises with start low, then a correct code
en low mid-gate, start held     done only after a whole new gate, correct code
Sensor ring stopped             2047 with overflow, from the start and from
                                mid-gate, where done falls with start, the
                                result holds and a new request reads 2047 again
==============================  ===============================================

A stopped sensor ring is a 1 uF sensor, whose first edge lies 0.87 s out. A
sweep reports the mean of 16 back-to-back conversions at 4 pF for every trim
code as averaged_codes_missed and averaged_worst_counts, without a check.

In run build/logic_sim (``signoff sim``, bench logic, 4.19 CPU seconds) the
bench made 1,757 checks with one failure and no unknown output bit. The codes
at code 16 were 61, 150, 239, 417 and 594 against 61.07, 149.89, 238.71,
416.35 and 593.99, and at codes 0 and 31 within 0.73 of the ideal. The one
failure is the average at the trim point (next section). With the gates
that follow on from each other, the clean-clone run of commit a746e54 made
1,758 checks with no failure, and the planted fault failed 34 of them.

The planted fault tests/faults/gate_cycles.patch holds the gate for 127
sensor cycles. On a patched copy the bench script, run by hand, gave 35
failures of 1,757 checks. Every conversion at 4 pF and above missed by more
than one count, and the mean at the trim point read 236.75. At 1 and 2.5 pF,
where the fault takes 0.5 and 1.2 counts, some conversions stayed within one
count. signoff's faults check needs the row to pass on the clean copy first,
so it cannot show the catch while the average fails.

Averaged counts at mid-code
---------------------------

Failure
   In run build/logic_sim the mean of 16 back-to-back conversions at 4 pF and
   trim code 16 was 238.5625 against 238.7084, 0.146 count off where the
   check allows 0.1. The counts went 239, then four of 238, eight of 239 and
   three of 238. Over all 32 codes the sweep found five codes off by more than
   0.1, the worst code 25 by 0.582 with all 16 counts equal. Every single
   count lay within one count of the ideal.

Cause
   The model's rings are exactly periodic, and with the shortest handshake
   every conversion takes 140 sensor cycles, so the reference phase at which
   the gate opens moves by the fraction of 140 f_ref/f_sns each time. That is
   0.087 of a reference period at code 16 (a walk of 11.5 conversions, so 16
   conversions cover it 1.4 times), 0.024 at code 0 and -0.012 at code 25,
   where 16 conversions stay within a fifth of the walk. Holding en high lets
   the phase walk, but the ratio sets its step, and near an integer
   140 f_ref/f_sns the mean of any number of conversions that covers part of
   a walk stays off. More conversions or a host that waits at random do not
   bound the error for every ratio (attempts, Averaged counts at the trim
   point).

Fix
   Gates now follow on from each other. Where start is still high at a
   gate's last sensor edge, the next gate opens on that same edge, and a
   toggle (boundary) crosses into the reference domain beside the gate level.
   The reference domain counts every edge into exactly one gate and hands a
   gate's count to the request that is pending when that gate closes, so the
   sum of K back-to-back codes is one count over 128 K sensor cycles and the
   mean is within about 1/K count at any ratio. A request that finds the gates
   running takes the gate in progress, which opened up to one handshake
   before it. A gate that has already answered with an overflow gives no
   count when it closes, and done now falls as soon as start is low. In the
   logic bench on the model (run build/logic in the counter's working copy,
   Icarus) every check passed, 1,758 of them, and the worst mean of 16
   back-to-back conversions over all 32 codes at 4 pF is 0.042 count. The
   counter's own testbench passes its 174 checks, two of them rewritten for
   done falling with start while the sensor ring is stopped. With the gate
   held for 127 cycles (the planted fault) the logic bench fails 34 checks.


Model bench
-----------

benches/model.py fits the real-number model at each corner from block
simulations of that corner and compares it with the transistors on
f_ref/f_sns at 1, 4 and 10 pF, with the reference at code 16. It runs on the
extracted cdc_core and prints ratio_error_pct, the largest size of
model/transistor - 1 in %, beside every point's ratios, the fitted
parameters, stalled_runs and cpu_seconds.

- C_CELL is one cap_cmim cell at the drawn side (2.685 um, read from
  circuits/cdc_ref_trim.spice), measured alone by charge in a deck of its own
  with the corner's models. Its bottom plate steps by vdd and back while the
  top plate is held at vdd/2, and the charge meter of the trim_array deck
  integrates the current. Every cell on ref_x in the extracted netlist must
  have that size, or the bench fails.
- R_EFF and C_OFFSET_SNS come from the sensor ring's periods at 2 and 8 pF
  through T = 2 ln 3 R_EFF (C + C_OFFSET_SNS), with the reference at code 31
  (see Sensor ring fit beside the reference).
- The reference is the drawn unit law at the code times C_CELL, with the
  reference ring's own wiring read from the extracted netlist
  (corcdc.netlist.ring_wiring), through C_ring. No model value comes from the
  array as a whole or from the reference ring's period, so a wiring slip in
  the circuit shows.
- C_OFFSET_REF is C_OFFSET_SNS less the share that the sensor ring's load on x
  takes in the same two-point fit. That load is the fixture's 60 fF on sns_x,
  0.52 fF of wiring on the pin and 11.71 fF on the sensor ring's U1 gate,
  72.23 fF in all, and the fit gives it 27.75 fF. The reference ring's own
  9.67 fF on its U1 gate is part of C_XG_WIRING.
- The parameters go into an include in the run folder, and
  benches/model_tb.sv runs the model in Icarus and takes each ring's period
  over eight periods of its clock. The five transistor points (2 and 8 pF at
  code 31, 1, 4 and 10 pF at code 16) run through ringsim.frequencies, each in
  an ngspice process and folder of its own on one thread, two at a time with
  the longest record first. The fit points are read over twelve periods, 1
  and 4 pF over six, where the linearity bench reads two, and 10 pF over
  three sensor periods with the reference over its last six (see Model bench
  reading length).

The wiring is the same at every corner, since there is one extraction.

===============  =========  ======================================================
Parameter        Extracted  Capacitance
===============  =========  ======================================================
C_DX_WIRING      68.81 fF   ref_x to ref_drv
C_XG_WIRING      103.03 fF  ref_x to the rails and static nets (93.36 fF), and the
                            reference ring's U1 gate (9.67 fF)
C_PLATE_X        1.849 fF   one unit plate to ref_x, mean of the 31 plates
C_PLATE_DRV      0.781 fF   one unit plate to ref_drv
C_PLATE_GROUND   2.726 fF   one unit plate to every other net
===============  =========  ======================================================

Results from the model against the extracted layout, one ``signoff sim`` run a
corner, the three at once (runs build/m3_typ, build/m3_slow_cold and
build/m3_fast_hot). At fast_hot the 8 pF point stalled once and ran again
with the step ceiling scaled by 0.8.

=========  ======  ======  ============  ============  =========  ======  ======  ======  ======
Corner     C_CELL  R_EFF   C_OFFSET_SNS  C_OFFSET_REF  Reference  1 pF    4 pF    10 pF   CPU
=========  ======  ======  ============  ============  =========  ======  ======  ======  ======
typ        11.243  795.05  31.07         3.32          2.16008    +0.405  -0.094  +0.025  1026 s
slow_cold  12.324  882.67  35.72         7.96          2.35339    +0.532  -0.003  +0.068  1059 s
fast_hot   10.164  738.30  30.19         2.44          1.96683    +0.907  +0.348  +0.366  1268 s
=========  ======  ======  ============  ============  =========  ======  ======  ======  ======

C_CELL and the offsets are in fF, R_EFF in kOhm, the reference at code 16 in
pF and the points in % of the transistors' ratio. The row holds at every
corner, at fast_hot with 0.093 % to spare (attempts, Model agreement at
fast_hot). Each corner took about 9 minutes of wall time at typ and
slow_cold and 12 at fast_hot, with its stall, where one session took 18 to 23
in the clean-clone run of 86d5faf.
model/params_typ.svh is the include of run build/m3_typ, and the logic
bench passed all 1,758 checks with it, the worst mean of 16 back-to-back
conversions 0.0431 count (``make logic`` in the working copy, build/logic;
with the include of run build/model_typ3 before it, 0.042 count).

The planted fault tests/faults/trim_bits.patch exchanges trim pins 3 and 4
where cdc_core wires the array. The layout's trim pins now follow cdc_core's
xtrim line, so ``make gds`` carries the patch into the extracted core, whose pin
trim3 then drives the 16 units of bit 4. Before, the pins were named after the
array's own tracks, so the extracted core would not have carried the fault
and LVS would have failed against the patched schematic instead. The
unpatched GDS is unchanged (polygons, labels and references compared with
gdstk). On a patched copy with ``make gds`` and ``signoff sim`` at typ,
ratio_error_pct read 7.90 %, with -7.44, -7.90 and -7.87 % at 1, 4 and 10 pF
(run build/fault_typ3 of the copy, 1,069 CPU seconds). Every bit is set at
code 31, so the fit points do not see the exchange, and R_EFF and both offsets
came out as in the unpatched run. The fault was not run at slow_cold or
fast_hot.

Reference ring's wiring in the model
------------------------------------

Failure
   The model's first typical set took C_CELL from the reference ring's period
   (12.077 fF), 7.3 % above a cell by charge, and a fit from one unit alone
   cannot give that. With one cell by charge and the drawn unit law alone the
   model puts the reference at code 16 at 2.0105 pF (run build/model_typ,
   typ), while the transistors' ratios at 1 and 10 pF in the same run make it
   2.1640 pF in the sensor ring's units. The model would miss the row seven
   times over.

Cause
   The drawn array's wiring on the reference ring's x. Of the 4.19 pF of
   wiring capacitance in the extracted core, ref_x carries 68.8 fF to ref_drv,
   72.6 fF to vss, 20.8 fF to the static trim nets and vdd and 57.3 fF to the
   31 unit plates, while sns_x carries 0.52 fF. Each unit plate carries about
   5.4 fF of wiring, 1.85 fF of it to x. Through C_ring at code 16 these add
   149.5 fF: 68.9 fF across from x to drv, 37.3 fF from x to ground with the
   U1 gate, and 43.6 fF from the plates. The two rings therefore do not share
   their parasitics, and the difference is a gain term of 7.4 % in the
   reference. The one-point trim absorbs it, but the model must carry it.

Fix
   The model takes five wiring parameters beside C_CELL, read from the
   extracted netlist, and the reference is C_ring of the drawn law with them
   (reference_capacitance in model/cdc_core_model.sv, whose wiring parameters
   default to zero for a schematic). An off unit's floating plate divides
   between x, drv and ground as three capacitors on one node. This form, with
   the plates' mean wiring, agrees with a nodal reduction of every extracted
   capacitor within 0.5 fF at codes 0, 8, 16 and 31. The model's reference at
   code 16 is then 2.16008 pF, and with C_OFFSET_REF it lies 0.09 % below the
   transistors' slope between 4 and 10 pF at typ. The first run of the bench
   (build/model_typ, fit with the reference at code 16) read 0.274 % at typ.
   The switches' junctions on the floating plates are left out, which we
   estimate at about 1 fF a plate, 0.1 % of the reference.

Sensor ring fit beside the reference
------------------------------------

Failure
   With the sensor ring fitted at 2 and 8 pF and the reference at code 16,
   ratio_error_pct read 0.274 % at typ, 0.352 % at slow_cold and 1.418 % at
   fast_hot (runs build/model_typ, build/model_slow_cold and
   build/model_fast_hot). At fast_hot the 1 pF point missed (+1.418 %) while
   4 and 10 pF agreed within 0.12 %.

Cause
   Two terms, both in the sensor ring's periods.

   - At fast_hot the cap corner puts the reference at code 16 at 1.97 pF in
     the sensor ring's units, so at 2 pF the rings run 2.6 % apart (303.2 and
     311.3 kHz) and the reference lengthens the sensor ring's period. With the
     reference at code 0 or 31 the 2 pF period read 3.29198 and 3.29054 us
     against 3.29815 us at code 16, 0.19 to 0.23 % shorter (ringsim on the
     same extracted core at fast_hot, outside the bench). A fit carries an
     error at 2 pF about 2.3 times into the 1 pF point. Eight periods a point
     in place of two left it (3.29757 us), so the rings pull and the short
     window is not the cause.
   - The sensor ring's period at 1 pF lies 0.4 to 0.6 % below the straight
     line through 2 and 8 pF at every corner, with the fit points read at
     code 31. Its 1 pF period moved by under 0.07 % with the reference at
     codes 0, 16 and 31, so this is the ring's own curvature, which the
     equation's two parameters cannot follow.

Fix
   The fit points run with the reference at code 31, where the rings run 11 %
   (fast_hot) to 33 % (slow_cold) apart at 2 pF, and the comparison points
   stay at code 16. With two periods a point the worst point was then 0.503 %
   at typ, 0.581 % at slow_cold and 1.096 % at fast_hot (runs
   build/model_typ2, build/model_slow_cold2 and build/model_fast_hot2). typ
   and slow_cold rose because the pull at code 16 had offset part of the
   curvature there. Every point is now read over six periods, which brought
   fast_hot to 0.885 % (see Model bench). The bench costs about three times
   as much for it, 18 to 23 CPU minutes a corner, and the margin at fast_hot
   stays small because the curvature remains.


Model bench reading length
--------------------------

Failure
   With the five points in processes of their own and the 8 and 10 pF points
   read over three sensor periods, ratio_error_pct read 1.044 % at fast_hot
   (run build/m2_fast_hot), over the row, where one session with six periods
   a point had read 0.885 % (run build/model_fast_hot3 and the clean-clone
   run of 86d5faf). The 1, 2 and 4 pF points read as before to the last
   digit. The 8 pF point read 76.855 kHz against 76.758 kHz.

Cause
   Single sensor periods at 8 pF and fast_hot come up to 0.1 % short every
   few periods, at places that change with the step ceiling. In the two
   earlier runs the 8 pF point had stalled at the full ceiling and run again
   at 0.8 of it; here it ran through at the full ceiling. One point in runs
   of its own at fast_hot (exp/ceil on this machine, outside the
   repository; f_sns in kHz):

   ==============================  ========  ========  ========  ========
   Reading                         1         0.8       0.64      0.5
   ==============================  ========  ========  ========  ========
   8 pF, 3 periods                 76.855    76.761    stalled   76.819
   10 pF, 3 periods                61.462    61.489    61.501    61.456
   10 pF, 12 periods               61.484                        61.475
   ==============================  ========  ========  ========  ========

   An 18-period record of 8 pF at 0.5 of the ceiling had periods from 13.013
   to 13.029 us, and its first and last twelve read 76.786 and 76.776 kHz; a
   16-period record at the full ceiling stalled. At 2 pF a 16-period record
   read the same at the full ceiling and at 0.5 of it (0.003 %), and showed
   the rings' pull as a beat of about ten sensor periods with a swing of
   0.25 %; the first six periods read 303.663 kHz and the first twelve
   303.647 kHz. Through the model's equation the fit carries an error at
   8 pF 1.2 times and at 2 pF 2.3 times into the 1 pF point, so the readings
   above put the 1 pF figure anywhere from 0.885 to 1.087 %, and twelve-period
   reads at both fit points between 0.91 and 0.97 %.

Fix
   The fit points are read over twelve sensor periods, more than a beat at
   2 pF and several of the short periods at 8 pF. The 10 pF point is read
   over three sensor periods, with the reference over its last six in the
   same record; its three-period reads lie within 0.05 % of the twelve-period
   ones, and the 10 pF figure has over 0.6 % to spare. The bench then read
   0.405, 0.532 and 0.907 % (table in Model bench). The row holds at fast_hot
   with 0.093 % to spare, about the size of what is left of the pull in the
   reading, and the step ceiling stays R1 C/100 as in every ring bench.

   The points run two at a time in processes of their own, so a corner takes
   about half the wall time of one session. A run of the bench takes two
   cores for most of its length, one more than signoff gives it. The
   trim-bits fault reruns the bench at three corners on the two cores that
   signoff gives each fault, which took 42 minutes with one session a
   corner. In the clean-clone run of commit c368083 the bench took 12.1 to
   13.7 minutes of wall time a corner in the spec check, beside the other
   benches, and 8.8 to 9.0 in the fault, which took 17.9 minutes in all.

Resolution estimate from .noise
-------------------------------

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the resolution of one conversion is an estimate. The model
bench makes it at every corner, and the specification's stretch row reads it
at typ (corcdc/resolution.py, benches/model.py).

- U1's switching point. x is held by a source, and a DC sweep finds where
  the two equal ratioed stages meet (n1a equal to g1). The deck runs the
  ring's schematic with the corner's models: on the extracted core the
  reference ring shares en and sits at its own balance point, and the
  operating point there took minutes of gmin and source stepping a point (a
  trial outside the bench, stopped after ten minutes). KLU breaks .noise in
  this ngspice, so the deck takes the default sparse solver.
- U1's input noise. .noise from x to n1b, after both ratioed stages, from
  1 kHz (about one over a conversion at 4 pF) to 100 GHz, divided by the two
  stages' gain at 1 kHz. The stages' own bandwidth, 87 MHz at typ, limits the
  band.
- R1's thermal noise on x, kT/C of the capacitance that x sees, added in
  quadrature. It is an upper bound, since x has relaxed for less than a
  time constant's worth of settling when it crosses.
- Period jitter. x relaxes towards the rail that U3 drives with time
  constant tau and crosses v_switch at v_switch/tau going down and
  (vdd - v_switch)/tau going up. A half period is tau ln 3, so a period's
  relative jitter is sigma_v sqrt(1/v_switch^2 + 1/(vdd - v_switch)^2)/(2 ln 3),
  whatever the capacitance.
- A conversion. Each half period starts afresh, so the gate of 128 sensor
  periods errs by sqrt(128) periods' jitter, code/sqrt(128) counts of the
  relative jitter, and the reference ring walks by sqrt(code) of its own over
  its code periods. One count's quantisation adds 1/sqrt(12) count. Counts
  turn into capacitance through the fitted line, 128 f_ref 2 ln 3 R_EFF
  counts a farad.

Model bench in the clean-clone run of commit 86d5faf (the row is read at typ;
the other corners are printed alike). A first ``signoff sim`` of the bench at
typ (run runs/model_typ, outside the repository) read the same figures, but
its code_4pf line printed the last point's trim code, 16, and was mended:

=====================================  =========  =========  =========
Figure                                 typ        slow_cold  fast_hot
=====================================  =========  =========  =========
U1 switching point, V                  0.4816     0.5200     0.4693
Gain of the two ratioed stages, 1 kHz  55.4       115.8      22.7
U1 input noise, 1 kHz to 100 GHz, uV   265.3      231.0      651.9
R1's kT/C, sensor ring at 4 pF, uV     31.9       30.4       34.1
R1's kT/C, reference ring, uV          42.4       38.8       47.4
Period jitter, sensor ring, ppm        345        346        727
Code at 4 pF                           238.7      218.8      261.1
One count, fF                          16.89      18.46      15.43
Noise of one conversion, count         0.0090     0.0084     0.0205
Noise of one conversion, fF            0.153      0.156      0.316
Quantisation, fF                       4.877      5.328      4.456
Resolution, rms, fF                    4.879      5.331      4.467
=====================================  =========  =========  =========

So one conversion at 4 pF resolves about 4.9 fF rms at typ, 0.054 % of the
9 pF span, and that is one count's quantisation: the rings' noise over a
whole conversion is one to two hundredths of a count. At fast_hot U1's gain
at its switching point is lowest and its noise highest. The estimate leaves out flicker noise
correlated over many periods, beyond what the 1 kHz lower bound takes, the
noise of U2, U3 and the supply, and the pulling between the rings. A
quieter count needs more sensor cycles a conversion or the back-to-back
averaging of the trim.

Wells on different nets
-----------------------

Failure
   The resistor row broke the kit's rule NW.b1, which asks 1.8 um of p-well
   between n-wells on different nets. Each of the 40 R1 units had a well of
   its own, 1.3 um wide, tied to its ring's n3, and the units alternated
   between the rings at 0.70 um of well spacing. The two PMOS wells of each
   ring block (vdd and vring) stood 1.3 um apart. The own well check
   (layout/wells.py) read closest_um = 0.700 between the two n3 nets on the
   GDS of commit 7ffe6f8, with 41 places under 1.8 um, while the kit's DRC
   deck passed the core.

Cause
   The kit's DRC deck forms its nets from n- and p-diffusion without taking
   out the gate channel, so every transistor joins its source to its drain
   and every net that reaches a MOS merges into one. Its different-net rules
   therefore pass whatever the layout does. The well check joins wells to
   their nets through n-taps, contacts and metals only, names nets from the
   pin labels and prints the closest approach of two wells on different
   nets. It runs in ``make check`` with a limit of 1.8 um. signoff refuses it
   as a bench of the analog configuration, because a command bench there
   must read its cell's extracted netlist, and this check reads the GDS. Both
   limits stand in signoff/pending.

Fix
   The row now runs A BB AA ... BB A between its dummies, A the sensor ring
   and B the reference ring, so both rings keep their centroid at the row's
   centre. Neighbours of one ring sit 1.4 um apart on one well, and the
   wells of the two rings stand 1.8 um apart. Each ring's R2 needs no well
   and stands in the gap left of its x unit, so x and R2 join alike in both
   rings. Joints inside a well are Metal1 bars at the contacts, and joints
   over the other ring's well are Metal2, the sensor's on top and the
   reference's below. The PMOS wells of each ring block moved to 1.9 um
   apart. The sensor n3 lane on Metal5 was 3.1 um longer than the
   reference's, so the reference lane runs on past its chain end to the same
   length. The well check then read closest_um = 1.800 (between the two n3
   nets in the row), and the sign-off run of signoff/cdc_core.toml at
   commit a7cdd21 (build/signoff/cdc_core) ended with SIGNOFF PASS: DRC
   clean, LVS matched, the layout fault caught, and the sensor frequency
   -0.59, -2.07 and -2.87 % from the equation at 4 pF (typ, slow_cold,
   fast_hot, extracted), against -0.61, -2.08 and -2.78 % before. Extracted
   wiring on n3 is 181.7 fF (sensor) and 183.2 fF (reference), against 176.3
   and 173.8 fF on the GDS of commit 7ffe6f8 (``signoff extract``). ref_x
   keeps 219.5 fF, 72.5 fF of it to ground. The frequency bench of the
   specification's configuration at typ on the new extracted core (run
   build/bench/frequency_typ) read -2.29, -0.59 and -0.08 % from the equation
   at 1, 4 and 10 pF, against -2.37, -0.61 and -0.01 % in the README's run
   of commit c368083, so the sensor ring's offset fitted through 1 and 10 pF
   is 25.2 fF against about 26.9 fF. Trim codes, ratio error and the other
   rows on the extracted core have not been read again.

   The row grew from 86 to 92.6 um between the dummies' centres, inside the
   array's width, so the core's outline did not move.

The wells' junction to the substrate hangs on n3 and is charged on every
edge. It is not in the extracted netlist (design review, Review of the
release candidate), so it is estimated here from the drawn wells' area and
perimeter and the kit's zero-bias figures for an n-well to the substrate,
70.1 aF/um2 and 471 aF/um (the outer junction of the isolation box, model
ddnwpsub in the kit's diode models). Reverse bias lowers both, so the figures
are upper estimates.

======================  ========  ========  =========  ========
Well on n3              Wells     Area      Perimeter  Junction
======================  ========  ========  =========  ========
Before, either ring     20        2123 um2  3318 um    1.71 pF
After, sensor ring      11        2197 um2  1850 um    1.03 pF
After, reference ring   10        2205 um2  1687 um    0.95 pF
======================  ========  ========  =========  ========

The edge dominates, so sharing a well between neighbours cuts the junction
by 40 to 45 %. The sensor ring has one well more (the two single units at the
row's ends), so its n3 carries about 76 fF more than the reference's. By
hand, with U3 at about 400 Ohm (slow_cold), the junction delays n3 by 0.41 ns
(sensor) and 0.38 ns (reference), against 0.68 ns before, which is 0.47 and
0.43 fF of offset at 800 kOhm, against 0.78 fF. The difference between the
rings, 0.04 fF, is far below the offset budget. At 1.0 V each period costs
C VDD^2 in the junction, 1.03 and 0.95 pJ against 1.71 pJ, so a 4 pF
conversion (128 sensor and about 256 reference periods) spends about 0.37 nJ
there against about 0.66 nJ. These are hand estimates, not yet compared with
a simulation that carries the junction.

Decoupling on vdd
-----------------

Failure
   With en low the core drew 549 nA at fast_hot on the schematic, 94 % of it
   the gate leakage of the supply decoupling, a 160 um2 thin-oxide NMOS gate
   of about 1.2 pF on vdd (design review, Review of the release candidate).

Cause
   A thin-oxide gate leaks about 3 nA/um2 at ff, 1.3 V and 70 C.

Fix
   The decoupling is one cap_cmim of 57 by 14 um (798 um2), 1.20 pF at the
   kit's nominal 1.5 fF/um2 and 40 aF/um of edge, with its top plate on vdd
   and its bottom plate joined on Metal5 to the array's dummy ring, which is
   on vss. A MIM does not leak. It is drawn beside the bit inverters, which
   moved up under the array into the room the gate left, so the core's area
   fell from 37,503 um2 (the GDS of commit 7ffe6f8) to 35,984 um2 (the
   sign-off run at commit a7cdd21). The conversion deck carries the same
   device.
   The rings' own decoupling on vring stays an NMOS gate, because it sits
   behind the header and draws nothing from vdd while en is low. In the
   sign-off run the frequency deck ran at all three corners with no stalled
   run. The standby current with the MIM, start-up, power and the
   conversions have not been run again.

Oxide stress over every MOS
---------------------------

sg13_lv devices allow 1.6 V between any two of their terminals (VGS, VGD,
VGB, VDS, VDB and VSB maxima in the kit's MOS parameter file), and x swings
beyond both rails. The trim and start-up benches therefore read every MOS of
the netlist under test. ``corcdc/stress.py`` flattens the netlist below
cdc_core, extracted or schematic, names each device's four nets as the deck
names them, and fails on a sub-circuit that is neither defined, a MOS nor a
known passive of the kit, so a new device is covered as soon as it is drawn.
Each session saves those nodes (65 on the drawn core for 204 MOS), and at the
end of each record ngspice itself prints the largest |V(a) - V(b)| of every
distinct terminal pair (262 pairs), so no waveform is written. The trim bench
reads the trim search at 1.0 V and 27 C, where the pins change with en high,
and each point at the row's supply and temperature from the supply ramp; the
start-up bench reads the ramp case and the late-en case.

The sessions name their saves again before each transient, because ngspice's
``delete all`` between points also drops the saves, after which every node
was kept for the rest of the session.

In run exp/me/trim_fh (extracted core of commit 7ffe6f8, fast_hot, 1.3 V,
70 C) the worst pair read 2.077 V, gate to drain of the sensor ring's U1 input
NMOS (xsns.xu1an), and the start-up bench read the same 2.077 V at fast_hot
with 10 pF (run exp/me/startup_fh). At typ, 0.9 V and 70 C it read 1.459 V
(run exp/me/trim_settled). The rows oxide_stress and oxide_stress_startup are
pending, and no fix has been tried yet.

Trim read as the datasheet's procedure reads it
-----------------------------------------------

The trim bench walks the codes in one running transient, each read one
reference period after the change and over two periods, while the datasheet
tells an integrator to change the trim with en low and average conversions
after the first. With the parameter ``settled = 1`` the trim bench instead
sets each code with en low, raises en 2 us after the ramp, lets the rings run
16 reference periods and reads both over the next 8 sensor periods, the
reference over the same stretch. Everything else, the search and the points
at the row's supply and temperature, is the bench's own. Sixteen conversions
are beyond the transistors' budget, so this is the procedure in ring
frequencies, not in counts.

At the worst ratio_error point, typ at 0.9 V and 70 C, on the extracted core
of commit 7ffe6f8 (run exp/me/trim_settled, 857 s of CPU) it read mid-code at
1.8651 and code 9 at 2.0017, chose code 9 as the bench did, and the ratio
error read 0.7429 % FS, against 0.74 % FS from the bench's walked reading in
the clean-clone run of commit c368083. The walked reading therefore chose the
same code at that point, and the row's figure stands.

Standby current
---------------

The standby bench (benches/standby.sp) holds en and every trim pin low through
1 kOhm, ramps the supply of {vdd} behind 10 Ohm in 1 us, and runs a 100 us
transient on the extracted cdc_core. Every node starts at 0 V with the supply,
so the latches and the floating trim plates start from a stated level and no
operating point with the supply up is ever solved. The figure is the mean core
current over the last 25 us. The clock loads have their own supply, and the
sensor model has no DC path, so the current is the core's. The mean over the
25 us before it is printed beside it and agrees within 0.04 %.

=========  =========  =================================  =====
Corner     Current    Run                                CPU s
=========  =========  =================================  =====
typ        23.35 nA   /work/exp/bench/standby_typ        6.9
slow_cold  2.67 nA    /work/exp/bench/standby_slow_cold  7.9
fast_hot   547.06 nA  /work/exp/bench/standby_fast_hot   7.8
=========  =========  =================================  =====

A first run of the same deck took 9.8 CPU seconds at typ. The bench's
time-out is 2 minutes, which leaves room for a rerun on a busy host. The current had settled by the end of the record. A
400 us record at typ read 23.33 nA, 0.1 % below the 100 us figure.

The fast_hot figure misses the 50 nA limit, and nearly all of it is the gate
leakage of the 160 um2 thin-oxide MOS decoupling on vdd (xdecv). On the
schematic at fast_hot the core drew 549.02 nA with it and 34.77 nA with the
device removed from a copy of circuits/cdc_core.spice (runs
/work/exp/bench/standby_fh_schematic and standby_fh_schematic_nodecap), so the
device takes 514 nA, 94 % of the total. The fix is decoupling on vdd that does
not leak (MIM). The 35 nA left would meet the limit, not the 10 nA goal.

With the MIM decoupling drawn (Decoupling on vdd), the extracted core drew
0.618 nA at typ, 0.021 nA at slow_cold and 34.55 nA at fast_hot (run
exp/me/standby, 10 CPU seconds a corner), so the row is met. What is left at
fast_hot, not yet split by device, is over the 10 nA goal.

Energy of a conversion
----------------------

The convert deck integrates the core's supply power, v(vdd) times the current
of the 10 Ohm supply path, from en crossing half the supply to done, and
prints it as energy_nj. The clock loads sit on a supply of their own, as in
the power bench, so the figure is the core's. The deck saves en and the supply
current beside its other nodes for this, and prints no energy when done has
not risen.

We ran the 4 pF conversion once at typ on the schematic with the counter
(run /work/exp/bench/convert4), with the clock loads moved off vdd:

==========================  ============================  =================
Figure                      Clock loads on their supply   Before, on vdd
==========================  ============================  =================
Energy, en to done          25.08 nJ                      ..
en to done                  1088.6 us                     ..
Mean core power             23.04 uW                      ..
Code                        257                           257
Ratio over the gate         2.004505                      2.004505
Code error                  +0.423 counts                 +0.423 counts
Time points                 290,004                       291,002
CPU s                       1,249.2                       1,545.5
==========================  ============================  =================

The earlier column is run build/convert of ``make convert`` in the note
Conversions on the schematic. The conversion did not move with the loads. CPU
seconds move with the machine's load, so the drop to 1,249.2 s is not read as
the deck's.

The energy is 25.08 nJ against the 5 nJ limit, so the row is unmet. The power
is static current. The power bench on the extracted core at typ read
23.29 uW at 1 pF and 23.17 uW at 10 pF (run /work/exp/bench/power_typ, the
10 pF run after one stall), which is within 0.6 % over a tenfold sensor, and
the conversion's mean power matches it. The energy therefore grows with the
conversion's length, R1 times the sensor. The budget puts the current in U1's
ratioed stages, one of whose two devices always conducts, so their load current
is what must be cut, with the offset drift held. We have not split the core's
current by device.
