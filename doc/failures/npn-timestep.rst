Timestep too small in long transients
=====================================

Seen in whole-regulator transients, most often at ss_cold: ngspice cut the
time step to below 1e-17 s and stopped, naming an npn13G2 of the bandgap, a
pin node or a level-shifter latch node. The block benches of the same cells
ran through.

Cause. The stops come from the kit's VBIC model of npn13G2 in ngspice, and
they sit at the switching events of the regulator. At ss_cold on
the 2.5 V code every run stopped near 0.39 ms, as OUT crossed VIN18 - 0.1 V
and the rail driver's comparator flipped. Others came at 16 us in the rail
ramp at ss_cold, at 140 us as bias-ok rose at tt, and 90 us after a rail
change. Once a step fails there, second-order gear does not recover at any
smaller step, and a small change of the step history lets the same run pass.
Default tolerances, gmin, trap, rshunt, self-heating on and slower
comparator buffers did not remove the stops. In a copy of the netlist with a
Gummel-Poon npn in place of npn13G2, made for this diagnosis only, the power-up
that stopped at bias-ok every time at tt ran through. First-order gear
(maxord=1) ran through most stopped cases tried, at up to ten times the run
time. A second try with second-order gear, with a finer step cap or saving
every vector, got through in few cases.

Fix. Nothing runs a stopped transient again. Each bench fixes one method in
its deck, and benches/from_power_up.py powers the regulator up with one fixed
method before each bench that needs an operating point. The attempts on the
power-up, recorded so far:

1. Second-order gear, the project's tolerances (reltol 1e-4, abstol 1e-13,
   chgtol 1e-16) and a 10 us cap ran through at tt on the 3.3 V rail at
   1.2 V in 44 s, but earlier CI runs stopped at the top codes with it, which
   is why the retries had been added.
2. First-order gear with the same tolerances ran through at tt at 1.2 V but
   took 270 s, because its truncation error at those tolerances forces tiny
   steps. With reltol 1e-3, abstol 1e-12 and chgtol 1e-15 it took 45 s. With
   a 10 us cap it stopped at tt on the 3.3 V rail at 2.5 V and 0.1 mA, at
   284 us, naming the bandgap's QB. Saved node voltages showed nothing
   slewing at that moment: OUT was rising through 1.67 V at 2.5 mV/us, and the
   rail driver's comparator was some 10 mV short of its threshold. The step
   was at its 10 us cap when one step failed to converge, and every smaller
   step failed after it, so the accepted state itself could not be continued.
3. The same with a 2 us cap ran through that case in 40 s, fewer steps than
   with the 10 us cap, since the smaller cap removed most rejected steps. This
   is now the fixed power-up of every bench (first-order gear, reltol 1e-3,
   abstol 1e-12, chgtol 1e-15, 2 us cap, 1.5 ms).

The start-up deck uses the same method, with a 5 us cap, since its figures
come from the same kind of run. The event decks (load step, reverse current,
rail change) run first-order gear from the operating point with a cap of 20 to
50 ns across their event.

DVDD and the pins ramp ahead of the rails except in the start-up bench, which
removed the stop at 16 us in the rail ramp at ss_cold. The 1 TOhm shunt on
every node, tried first, cured some stops at tt but kept every ss_cold
power-up from converging, and was taken out.

Still open. The cause inside the npn13G2 model was not found. A stop that
comes back at a corner is recorded here as a further attempt, and its row
stays in signoff/pending.

4. With the fixed power-up of attempt 3, the power-up at ss_cold on the 3.3 V
   rail at 2.5 V and 10 mA stopped at 86 us, naming node X1 of the RAIL_SEL
   level shifter. X2, the other node of that latch, had only its devices'
   capacitance. A 5u x 5u cap_cmim from X2 to VSS, the mirror of XC1 on X1,
   holds X2 low while VIN33 rises, which is the state the shifter is meant to
   wake in, and the same power-up then ran through.

5. The start-up deck at ss_cold, whose DVDD ramps with the rails, stopped at
   86 us in two of its eight runs (2.2 uF, code 0 on either rail), naming the
   bandgap's QB and Q8A, as VIN33 crossed the 2.6 V threshold of the start-up
   cell's VIN33 comparator. Its hysteresis loop (o33, the buffer v33b, the
   switch XNH33 across a divider segment) closes through nodes with only their
   devices' capacitance, so the flip is regenerative within picoseconds. About
   150 fF on v33b, and the same on v18b of the VIN18 comparator, slows that
   edge to some 100 ns, and the run at 2.2 uF on the 3.3 V rail then passed
   the threshold in a hand run. The slow-rail run at ss_cold had stopped at
   8.9 ms in the same way at the VIN18 comparator.
6. The CI run of c07cddc, with those capacitors and the same on curb and on
   the rail driver's OLB, still stopped at ss_cold on the 3.3 V rail: the
   same start-up run at 86 us, and the power-up of every bench there except
   the load-step and rail-change benches at 86 us, naming QB, Q3 or Q8A. The
   slow-rail runs at ss_cold stopped at 0.64 ms.
7. The power-up of benches/from_power_up.py now starts every source at its
   end value and every node at 0 V (uic), so VIN33 crosses no comparator
   threshold on its way up. Its switching events move into the first 10 us
   and to the moment the 3.3 V array's gate leaves its off level, and the
   run costs the same, about 46 s alone at tt. Single-bench runs at ss_cold
   (`signoff sim signoff/polaris_ldo.toml BENCH --corner ss_cold`) of the
   noise, supply-rejection, dropout, reverse-current and loop-gain benches,
   whose ramped power-ups had stopped at 86 us, ran through, and the noise
   deck at tt gave the same operating point as from the ramped power-up to
   six digits (VOUT 1.20184 V, 36.942 uVrms). The start-up bench keeps its
   ramp, since its figures are the ramp's own. In the CI run of f6884b4,
   after the rail driver and error_amp changed, every start-up run at
   ss_cold gave its figure, and three of the six slow-rail runs stopped in
   the bandgap's QB (at tt, ss_cold and ff_hot). Row startup_slow_rail stays
   in signoff/pending with the attempts above.
8. In the CI run of 3f6604f, after error_amp's bias-line enables changed
   (see the note on the bias lines moved by the path enables), three of the
   24 start-up runs stopped before bias-ok rose, naming QB. At ss_cold at
   0.47 uF on the 3.3 V rail both codes stopped at 86.1 us, with the step at
   its 2 us cap and VIN33 at 2.584 V, just short of the 2.6 V comparator,
   whose output o33 had begun to move. The node voltages saved in a hand run
   of that deck (bandgap, start-up cell and amplifier bias nodes) show
   nothing else slewing there, and the bandgap core was still coming up
   (IBAMP at 0.36 V). At tt at 0.47 uF on the 1.8 V rail at 1.3 V the run stopped at
   70.8 us, while the same comparator was switching. A hand run of the
   ss_cold deck with the earlier error_amp ran through, so the change moved
   the stop into these runs without acting on the bandgap or the start-up
   cell. Rows startup_settle, startup_overshoot and startup_bias_ok stand in
   signoff/pending with this record. The load-step deck after power-up,
   whose supplies ramp in 10 us, gave its figure in all 24 runs.

9. A hand run of the stopped ss_cold deck (0.47 uF, 3.3 V rail, code 0) with
   every vector saved ran to the same stop at 86.13 us. It showed a fault of
   the start-up cell before the stop. VBG stays near 0 V until VIN33 reaches
   about 2.0 V, and the VIN33 comparator, whose bias needs no core current,
   read tap33 above that VBG: v33ok was high from 57 us (VIN33 1.7 V) to
   75.15 us. The core current check rose at 75.0 to 75.1 us, some 50 ns before
   v33ok cleared, so SELOK gave a runt (0.5 V in the saved points) that set the
   VMAX18 selector (GA fell to -0.15 V). The stop came later, at the true
   crossing. XNG33 now holds the comparator's output low while curok is low
   (design-review row R28). In a run with the comparator and SELOK saved,
   v33ok stayed low from 33 us to the crossing at 88.8 us, and SELOK stayed
   low at 75 us. Single-corner runs of the start-up bench on these cells
   (`signoff sim signoff/polaris_ldo.toml startup --corner C`):

   - tt and ff_hot: all eight start-up runs and both trim-word runs gave
     their figures, including the tt run that had stopped at 70.8 us.
   - ss_cold: three of the eight start-up runs stopped, naming QB: 0.47 uF on
     the 3.3 V rail at code 15 at 86.1 us, 2.2 uF on the 3.3 V rail at code 0
     at 86.0 us, and 2.2 uF on the 1.8 V rail at 1.3 V at 27.1 us. The run at
     0.47 uF, code 0, that had stopped at 86.1 us ran through.
   - Slow rail: tt at 0.47 uF stopped at 0.854 ms (QB), ff_hot at 2.2 uF at
     1.069 ms (QB) and ss_cold at 2.2 uF at 86.4 us (Q1). The other three gave
     their figures.

   The hold removes a runt on SELOK, but not the stops, which moved between
   runs. It is the third change to the circuit made on the stop at the VIN33
   comparator at ss_cold, after attempts 5 and 6, so rows startup_settle,
   startup_overshoot, startup_bias_ok and startup_slow_rail stay in
   signoff/pending with this record. In the slow-rail run at tt the saved
   vectors showed the rail driver's comparator deciding at the stop: OLB fell
   at a growing rate through 2.93 V with the step at its 2 us cap, as VIN18
   (0.154 V) rose past OUT (0 V). The stop at 27.1 us came as VIN33 passed
   0.8 V. Below about 1 V the start-up cell's logic is not yet defined: at
   ss_cold SELOK rose with VIN33 from about 24 us and fell by 36 us (VIN33
   0.7 to 1.0 V) in both forms of the cell, and bias-ok, saved only in the
   run with the hold, did the same (0.81 V at 27 us). This is item
   bias_ok_below_1v in signoff/pending.

   The CI run of 4bd3984, with the hold, gave the same start-up and slow-rail
   stops as the single-corner runs above. In it the rail-order run at ss_cold
   on the 1.8 V rail, a second-order gear run that had given its figure in
   the CI run of 3f6604f, stopped at 1.0327 ms naming QB, as VIN33 passed
   0.98 V in its ramp. A hand run of that deck with every vector saved
   stopped at the same time. Its last points showed the current check leaving
   the undefined state below 1 V: curb, the gate of XNG33, rose through 0.48 V
   while SELOK and bias-ok still stood at VIN33 and the VMAX18 selector's
   GA was low. Row rail_order stands in signoff/pending with this record, and
   no attempt on this stop is recorded yet.

Carried states. A loop-gain deck that took codes 4, 8 and 12 at both loads
from one power-up, six states moved through in turn, stopped at tt at
2.10984 ms, just before its fourth move at 2.11 ms, naming the RAIL_SEL
shifter's X2 in one run and the bandgap's QB in another. That move was a ramp
written into a behavioural load, which gives the transient no breakpoint at
its corners, and the run had just resumed from the stop that wrote the third
state. The codes are runs of their own again, and the one move left in the
loop-gain deck, from 10 mA to 0.1 mA, is a pwl source.
