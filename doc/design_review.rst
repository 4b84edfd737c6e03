Design review
=============

The plan was reviewed before design work by working concrete cases through it
by hand. Nothing was simulated in the review. Each fault below was fixed in the
plan before the circuits were drawn, and the last column names the row, bench
or run of this project that now covers it. Rows are those of the sign-off
configuration and of the specification limits it includes. S1 and S2 come from
a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt, 1.2 V, 0.1 to 10 mA the gate moves 0.41 to 0.53 V, so 30 dB of
       gain lets VOUT move 2.6 to 3.9 %, which one trim word cannot centre and
       which alone exceeds the 30 mV load-step limit. The two gates also sat
       0.7 V apart for one load.
     - high
     - Two-path amplifier: a 36 to 38 dB fast path and a slow integrating path
       for at least 60 dB at DC, zero between 300 and 700 Hz. Both gates are
       built as their rail less I x R with matched replica diodes.
     - Rows load_step, accuracy, function_trimmed, function_typical on both
       rails. The regulation bench prints the load regulation.
   * - R2
     - On the 1.8 V rail at ss_cold, 1.62 V, 1.2 V out, 10 mA the pass device
       sits at the saturation edge (gds/gm 0.07 or more), and with a follower
       gain of 0.8 the rejection at 10 kHz is only 30 to 36 dB.
     - high
     - Rejection budget (e + gds/gm) / (k x A x beta) at most 1/126, with a
       4000 um array for the 1.8 V rail (gds/gm 0.02 at that point) and the
       VIN33 paths through the reference and amplifier below -50 dB.
     - Row psrr_10k at every corner on both rails. Row model_psrr once the
       model exists.
   * - R3
     - With VSEL at 2.5 V on the 3.3 V array, a change to the 1.8 V rail puts
       GATE18 near 0 V with OUT at 2.5 V, and about 80 mA flows back into
       VIN18. A collapsing VIN18 under the active 1.8 V array conducts
       backwards until bias-ok falls.
     - high
     - A comparator in rail_driver holds the 1.8 V path off while OUT is above
       VIN18 - 0.1 V, independent of bias-ok. The control logic steps VSEL to
       code 3 before it changes the rail.
     - Rows reverse_rail_change and reverse_rail_loss (bench reverse), which
       print the peak current and charge into VIN18. The logic sequence is
       pending with the control logic.
   * - R4
     - The gate level is I x R of about 1.8 V, so the relative noise of the
       PTAT bias current reaches FB divided only by the fast gain, adding
       60 uVrms at OUT on the 3.3 V rail with 0.47 uF.
     - medium
     - Bias lines into the amplifier are RC-filtered below 100 Hz, and the
       bias path is budgeted at 5 uVrms.
     - Row noise. The noise bench keeps the contribution of every device.
   * - R5
     - At ss_cold, 2.2 uF, top code, 0.1 mA, a 330 us reference time constant
       takes 1.52 ms to reach 1 %, and with the loop lag and bias-ok 1.64 to
       1.77 ms, close to the 2 ms limit. The rhigh filter corner spreads 2.7
       times over corners.
     - medium
     - Time constant at most 250 us at ss_cold counting the divider, corner
       stated at tt, reference noise budgeted at ff_hot.
     - Rows startup_settle and startup_overshoot at every corner, row noise
       at ff_hot.
   * - R6
     - At 10 mA, 0.47 uF, 1.0 V, 5 mOhm, the input pair capacitance behind the
       string's 15 to 17 kOhm puts a pole at 2.3 to 3.1 MHz, so a 1 MHz
       crossover has only 30 to 35 degrees of margin.
     - medium
     - The FB pole is counted with the other non-dominant poles and the
       crossover is held to 600 kHz at that point.
     - Row phase_margin at top 0, 10 mA, 0.47 uF, 5 mOhm, every corner.
   * - R7
     - At 0.1 mA, ff_hot, 1.0 V the array needs a VSG of about 0.53 V while
       the gate could only reach VIN - 0.45 V, so it clips and VOUT rises.
     - medium
     - Each gate reaches within 0.3 V of its rail. With the gate at the rail
       less I x R it reaches the rail at zero current.
     - The accuracy bench at 0.1 mA, and row phase_margin at 0.1 mA, at
       ff_hot.
   * - R8
     - At VIN33 3.0 V, VIN18 1.98 V, ss, -40 C the level-shift node of the
       1.8 V path (VIN18 plus an NMOS VGS with body effect) reaches 3.15 V,
       above VIN33, and the rejection from VIN18 falls to about 22 dB.
     - medium
     - Follower and replica have their bodies tied to their sources, and the
       node stays at least 0.15 V below VIN33 at that crossing.
     - The corner crossings run (``make crossings``). At that crossing the node
       sits 0.268 V below VIN33 and GATE18 follows VIN18 at 10 kHz within
       0.1 dB.
   * - S1
     - On the 3.3 V rail at 2.5 V (feedback factor 0.2) a 0.5 V gate swing
       with 36 to 38 dB of fast gain gives a 32 to 40 mV dip on the 0.1 to
       10 mA step, although the same circuit passes at 1.2 V.
     - medium
     - The fast gain rises at the upper codes, where the smaller feedback
       factor leaves room below the crossover budget, by gain-resistor
       segments switched with the top VSEL bits.
     - Row load_step_top on both rails at 5 and 100 mOhm.
   * - S2
     - With the 1.8 V rail selected at 1.3 V and 0.1 mA, a VIN18 rising in
       10 ms lets a simple presence detector release the soft-start near
       0.8 V. The integrator then winds up while OUT cannot follow, and its
       unwinding leaves about 2.5 % overshoot.
     - medium
     - The selected rail counts as present only above the top code of the
       rail and below its dropout test point, about 1.45 V for VIN18 and
       2.6 V for VIN33.
     - Row startup_slow_rail, a 10 ms VIN18 ramp at 0.1 mA with 0.47 and
       2.2 uF.
