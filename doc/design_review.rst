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
       VIN18 - 0.1 V, independent of bias-ok, and the 3.3 V path keeps OUT
       until then, so that a change with VSEL above code 3 neither leaves OUT
       undriven nor oscillates (see the note on VSEL above the 1.8 V rail's
       range). The control logic steps VSEL to code 3 before it changes the
       rail.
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

Review of the first cut
-----------------------

The first cut of every leaf, the top cell and the benches was read in the same
way, with short runs where a case needed a figure. The rows below give each
fault found there with its fix and the row, bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The fast gain was gm of the PTAT-biased pair, set by the bandgap's
       rppd resistor, times an rhigh gain resistor. The two types do not
       track, so the gain was 2.5 dB high at ss_cold and 2.9 dB low at
       ff_hot, and at 1.0 V, 10 mA, 0.47 uF on the 1.8 V rail at ss_cold the
       loop crossed over near 1 MHz with 36.7 degrees.
     - high
     - The gain resistors are rppd like the PTAT resistor, so gm x Rg holds
       over the resistor corners. Codes 0 to 3 sit near 34 dB, and the S2
       and S3 segments raise the upper codes.
     - Row phase_margin at all 32 conditions of every corner, with rows
       load_step and psrr_10k. The loop block bench runs at the worst point
       fed from the real bandgap. In the CI run of 0780643 every run that gave
       a figure met 45 degrees (worst 48.4 at ss_cold), and 17 of the 96 runs
       gave none, so the row stays in signoff/pending.
   * - R10
     - The whole regulator had no DC operating point of its own. rail_driver
       had a second DC solution with OUT at VIN18 - 0.1 V and the deselected
       1.8 V array carrying 7.6 mA, and a node of the fb_string switch tree
       had no DC path.
     - high
     - GATE18 is pulled off to VHIGH, the higher of VIN33 and VMAX18, so its
       off level no longer depends on the selector, and no mirror reference
       loads VMAX18. Every node of the switch tree has a resistor to a tap of
       its own branch. The hold copy of the integrator level has its switches
       on the drain side, so its source node no longer floats.
     - Replaced by R10 revised below.
   * - R11
     - With VIN18 up before VIN33, both selector gates sat at 0 V and joined
       VIN18 to OUT.
     - medium
     - The selector is off while VIN33 is absent, and held off by SELOK from
       startup until its comparator has bias and headroom. The GATE18
       follower in error_amp is drained from VHIGH, so its body diode no
       longer clamps GATE18 while VIN33 is absent.
     - Bench rail_order with VIN18 first and VIN33 ramping 1 ms later, row
       rail_order on the peak current between VIN18 and OUT, at most 10 uA.
       The CI run of de82e69 met it: 3.07 uA at tt, 2.71 uA at ss_cold and
       1.55 uA at ff_hot (11.7 mA at tt in the CI run of b4a3f5f).
   * - R12
     - A noise or supply-rejection run from a dead or held operating point
       read a few uVrms and a high rejection, and both rows passed.
     - high
     - Each small-signal bench prints the error of VOUT from its set value at
       its operating point.
     - Rows vout_noise, vout_psrr and vout_stability, each at most 1 %.
   * - R13
     - The accuracy bench ran one long transient per sample, whose plateaus
       were not DC points, and it never finished a sample.
     - high
     - No transient. One run reads VOUT from .op at 27 C, the trim procedure
       gives the word, and a second run of the same sample sets the word and
       every code by altering the pins, with temperature sweeps at 0.1 and
       10 mA. VREF at the reading word is printed in every run and must agree
       within 100 ppm.
     - Rows accuracy (40 samples) and function_trimmed (every corner). Each
       pass of a sample solves its operating point from the nodesets of a
       power-up of the same sample (R10 revised).
   * - R14
     - Every stopped transient was run again with a finer step and then with
       first-order gear, at up to 5.5 times the run time.
     - medium
     - No retries. A stop is a design failure with its note in doc/failures.
     - No bench retries. Each transient deck fixes its method and step cap
       (R21), and a stop fails its run.
   * - R15
     - The trim procedure clamped a correction beyond the 5-bit range without
       an error.
     - medium
     - A correction beyond the range raises an error.
     - A pytest case of a reading beyond the range.
   * - R16
     - The bench drivers re-parsed and printed ngspice's figures, and the
       crossings run carried its own runner, parser and judge.
     - medium
     - Plain decks wherever a deck will do. The crossings become a
       configuration of their own.
     - The drivers are gone. One runner, benches/from_power_up.py, powers the
       regulator up and runs the deck, and passes the deck's own output
       through. The crossings are the configuration
       crossings/polaris_ldo_crossings.toml, run by ``make crossings``.
   * - R17
     - The amplifier fixture fed an ideal reference and bias and a resistor
       for the VMAX18 selector, which hid R9. Wire loads sat on five nets.
     - medium
     - The fixture uses the real bandgap, and the long nets between blocks
       carry estimated wire loads.
     - The loop block bench. The top cell carries estimated wire loads on
       the level-shifter outputs, the follower enables, bias-ok, the selector
       enable, both bias currents, VMAX18 and VHIGH. The block benches take
       their pins through real level shifters, and the rail-driver threshold
       bench runs on real bandgap and start-up cells. The amplifier fixture
       runs on the real bandgap, start-up cell and rail_driver, and its loop
       and rejection benches solve their operating point from a power-up
       (see the note on the amplifier fixture's power-up). In the crossings
       run of 2026-12-25 every loop-gain and rejection run regulated.
   * - R18
     - The PMOS bias-line filter of the amplifier sat near 500 Hz, and some
       size comments of the bandgap disagreed with the devices.
     - medium
     - Both bias lines near 52 Hz at tt and 87 Hz at ff_hot, and comments that
       state the real sizes.
     - Row noise with its bias-path share, and the amplifier block benches.
   * - R19
     - At tt, 1.2 V, 10 mA, 1 uF, a change of RAIL_SEL from 1 to 0 dipped
       18.6 mV and then overshot by 83 mV.
     - medium
     - The GATE18 follower sinks 30 uA through a drain-side enable switch, so
       the 1.8 V array's gate leaves its off level at once, and the
       integrator is held only while bias-ok is low, so it keeps its level
       through the gap of a rail change (see the failure note on the rail
       change).
     - Bench rail_change in both directions at 1.2 V and 10 mA, row
       rail_change on the peak deviation of VOUT, at most 30 mV at every
       corner. The CI run of 0780643 met it at every corner,
       worst 13.4 mV at ss_cold (change to the 3.3 V rail), against 34.2 mV
       in single-bench runs before the fix.
   * - R10 revised
     - Demanding an operating point found from zero was a fault of the plan.
       The bandgap with its start-up, three comparators with hysteresis and
       the selector latch are bistable by design, and a plain .op failed at
       24 of 24 conditions.
     - high
     - Each bench of the whole regulator powers it up from its pins in the
       same run, with first-order gear, and solves its operating point from
       the end state as nodesets. Block benches that converge by themselves
       stay plain decks.
     - benches/from_power_up.py for every bench from an operating point, and
       the VOUT rows of R12 extended to every such bench (vout_dropout,
       vout_loadstep, vout_regulation, vout_iq, vout_reverse,
       vout_rail_change). The power-up starts every source at its end value
       and every node at 0 V, so the rails cross no comparator threshold on
       the way up; the ramped power-up had stopped at ss_cold on the 3.3 V
       rail. A deck with two states (two loads, two codes, or the corner's
       rail and the dropout headroom) takes both from one power-up, which
       moves to the second state after writing the first, since an operating
       point at 0.1 mA from the 10 mA state alone fell into the dead state.
   * - R20
     - CI took about 400 core-minutes, because every run paid for a power-up,
       and the loop gain alone ran 96 of them.
     - high
     - One power-up serves every capacitor and ESR case of a row, and both
       states of a two-state deck. The power-up is 1.5 ms with a 2 us cap and
       first-order gear at looser tolerances, about 46 s alone at tt, nearly
       all of it in its switching events. The event decks end some 30 us
       after their event, and the loop gain is read at 20 points a decade
       from 1 Hz.
     - The run time that .ci/run prints and the README's slowest benches.
       The CI run of 3f6604f took 55 minutes on 8 cores and 430
       core-minutes by its run folders, 71 of them in the load-step bench
       after power-up. It is far above 240, and stands in signoff/pending
       as ci_time.
   * - R21
     - Every whole-regulator transient stopped somewhere with "timestep too
       small", and every figure came from a retry.
     - high
     - Each transient deck fixes one method and its step cap across the
       event, with the reason in the deck. The event decks run first-order
       gear from the operating point.
     - Every transient row has a figure in every run, or stands in
       signoff/pending with its record in the failure note on the npn stops.
       At tt the load-step undershoot at 1.2 V on the 3.3 V rail was 18.663
       and 18.623 mV (5 and 100 mOhm) with first-order gear and a 20 ns cap,
       18.666 and 18.625 mV with the cap divided by four, and 18.667 and
       18.626 mV with second-order gear.
   * - R22
     - Codes 4, 8 and 12 on the 3.3 V rail keep code 0's crossover with a
       lower x33 pole, and were never run.
     - high
     - A 5 pF cap_cmim bypasses the added gain segments above 45 to 134 kHz.
       The pole now sits at least 5.1 times above the crossover at codes 4
       to 15 in the loop block bench (see the note on the middle-code pole).
     - Rows phase_margin_codes and vout_stability_codes at codes 4, 8 and 12,
       both loads and all four capacitor and ESR cases, every corner.
   * - R23
     - At trim word 0 and -40 C the bias-ok current check had no margin.
     - high
     - A 1.87 MOhm sense resistor and 7 % hysteresis. The block bench shows
       1.34 or more at word 0 and ss_cold (see the note on the bias-ok
       margin).
     - Rows startup_trim_settle and startup_trim_bias_ok at words 0 and 31 at
       ss_cold and ff_hot, and startup_bias_ok at every start-up condition.
   * - R24
     - With VIN33 up and DVDD removed the EN shifter holds its state, so the
       regulator cannot be turned off.
     - medium
     - A DVDD-absent detector that forces the EN and RAIL_SEL shifters to 0.
     - Scheduled with the drawn core, before the level shifter is drawn. It
       stands in signoff/pending as dvdd_reset.
   * - R25
     - The rail-change row ran only at 1 uF, and at 0.47 uF the gap's sag
       scales close to the limit.
     - medium
     - The rail-change deck runs both directions at 1 uF with 50 mOhm and at
       0.47 uF with 100 mOhm from one operating point. The miss it found at
       ss_cold, 41.3 mV into 0.47 uF, was an overshoot: error_amp's 3.3 V
       output mirror was switched off with its path and came back late. Its
       gate now stays on the mirror line, and the rail driver pulls GATE18 to
       VMAX18 until the array's off sense reads it off (see the note on the
       rail change).
     - Row rail_change at both capacitors, every corner.
   * - R26
     - Nothing limits the output current into a short.
     - high
     - A replica current limit on each array.
     - Scheduled after the specification is built. It stands in
       signoff/pending as current_limit.
   * - R27
     - At ff_hot, 2.5 V, a load step 1 ms after power-up undershot 37.6 mV:
       the path enables switched gates onto the filtered bias lines.
     - high
     - No gate on a filtered bias line is switched.
     - Row load_step_after_power_up, every corner.
   * - R28
     - At ss_cold the VIN33 comparator read VIN33 ok from 1.7 V against a VBG
       still low, and as curok rose a runt on SELOK set the VMAX18 selector.
     - medium
     - The comparator's output is held low while curok is low.
     - A power-up at ss_cold on the 3.3 V rail with the comparator and SELOK
       saved (note on the npn stops, attempt 9).
