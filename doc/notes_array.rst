Reference array notes
=====================

The reference is 141 fixed cells from x to drv and a five-bit array of 31
trim units, all drawn from one cap_cmim cell of 2.685 um square (11.2 fF).
A trim unit is two cells with their top plates on x and their bottom plates
on the bit's plate node. Each unit has one more cell as a shunt from its
plate node to vss, with the shunt's top plate on the plate node. A set bit
ties its plate node to drv through a transmission gate of two fingers a unit,
and a clear bit leaves it floating. The array holds 235 cells, laid out later
as one common-centroid array with a dummy ring.

All figures below are from the schematic, with estimated wire and plate
loads, run by ``signoff sim`` into ``build/h_array/``.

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
