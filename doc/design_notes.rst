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
   below.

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
