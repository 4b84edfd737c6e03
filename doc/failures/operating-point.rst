No operating point for the whole regulator
==========================================

Seen in the noise, supply-rejection and stability benches. The operating point
failed through gmin and source stepping, and ngspice fell back to a transient
operating point that ended with the core off and VOUT near -1 V. The noise
bench then printed 3 uVrms, a figure of a dead circuit.

Cause. The regulator has several bistable parts (bandgap core, level
shifters, bias-ok, the VMAX18 selector) and many high-impedance nodes. The
ideal current source that stood for the load made it worse: with the pass
array off it pulls OUT below ground, so the circuit has a second DC solution
there, and a power-up spent its first 140 us with OUT near -5 V (see the note
on the load below ground). A hand-written set of node voltages did not help,
partly because each cap_cmim has an inner node behind 55 mOhm that holds its
outer node at the start value.

Fix. The small-signal benches run in two passes (benches/powered_up.py). A
power-up transient writes every node voltage, and these become the nodesets of
the second pass, whose operating point then converges in one step. Any fall
back to a transient operating point fails the run. The load is an electronic
load that falls to zero at 0 V.

With that load, an operating point from the nodesets of one code converges at
the codes next to it, and a DC sweep of the temperature follows the solution
from 27 C to -40 C and to 85 C, while an operating point at another
temperature from the same nodesets does not. The accuracy bench therefore
records a state at every code in one stepping transient and sweeps the
temperature from each.

Still open. The whole regulator must find its operating point by itself,
and it does not yet. Runs of a plain .op at tt on the 3.3 V rail, with the top
cell cut down block by block, located the failure. With the level shifters,
bandgap, startup, fb_string and error_amp alone the operating point converged,
and adding rail_driver made it fail. Three faults were found and mended on the
way: the second DC state of the rail driver (see its own note), tree nodes of
the feedback string with no DC path while VIN33 is absent, and the hold copy of
the integrator level in error_amp, whose source node floated between two off
switches while a path was enabled. Its switches now sit on the drain side.

The operating point still fails after these fixes. With an ideal enable in
place of EN33 it converged, and a DC sweep of bias-ok stopped where EN33 turns
on, which closes the whole loop within one Newton step. At ss_cold the 28 and
56 MOhm bias-line filters of the amplifier also stopped it in a block run.
Nodesets from a power-up state helped only in large and fragile sets: all 742
node voltages converged at once, a set of 138 converged, and a larger set of
159 that contained it did not. A short list of nodesets is therefore no fix,
and the benches keep the two passes until the circuit converges by itself.

Diagnosis, second round. Plain .op runs of the whole top cell at tt, ss_cold
and ff_hot, on both rails, at codes 0, 2, 7 and 15 (24 runs, 10 mA load) all
failed, and ngspice's own progress messages (`set ngdebug`) show where:

- The first Newton iterations from zero end in NaN node voltages, so the plain
  solve never starts from a usable point.
- Dynamic gmin stepping follows the solution from a gmin of 1e-3 down to about
  4.5e-7 S and stalls there; the step shrinks to a few parts in 1e5 and fails.
  True gmin stepping fails at its first step, since it acts only through the
  built-in device models and not through the compiled MOS and resistor models.
  Source stepping stalls at 0.21 % of the supplies, where every device is off
  and the matrix is close to singular.
- To see the stall, every net of a scratch copy of the cells got a
  conductance g to ground from a swept control voltage, and a DC sweep of g
  followed the gmin path by hand. Between g = 4.68e-7 and 4.64e-7 S the
  start-up comparators' buffers (v33b, v18b) and curok move faster at each step,
  and bias-ok then jumps from 0 to VIN33, which enables the 3.3 V path. The
  stall is therefore where bias-ok enables the loop.
- Forcing EN33 from ideal sources (on or off) made the tt point converge, but
  not the other 23 runs (4 of 24 with EN33 forced on). A DC sweep of a forced
  EN33 from 0 to VIN33 found states with OUT at 0, 0.5 V and 1.2 V as EN33
  passed 2.7 to 2.9 V, and the up and down sweeps differ. With the enable
  switches half on, the loop has more than one DC state, so the homotopy path
  folds where the enable crosses its threshold.
- Some DC sweep points were accepted with node voltages that break KCL (a NAND
  output at VIN33 with every input high and 0.1 uA through its pull-down,
  against 12 pA in the pull-ups), so a single converged point is not proof of a
  state either.
- Tried without effect on the 24 runs: ideal resistors in place of the rppd
  units of fb_string, the integrator held open, the start-up and rail-change
  hysteresis removed, bias-ok taken out of the EN33 gate, a 1e12 Ohm shunt on
  every node, a looser reltol, more iterations, more gmin steps, and nodesets
  on the 62 logic nodes whose states follow from the pins (3 of 12 runs on the
  3.3 V rail converged with them).

- After the selector enable of R11 went in, the stall sits at a gmin of
  7.8e-7. Moving error_amp's enable switches to the drain side of the current
  sources they gate, or bypassing the bias-line filters for good, left it at
  exactly that value, while holding error_amp's 3.3 V path enabled from
  ideal sources moved it to 8.7e-9, where the off pull of GATE33 in
  rail_driver lets go. Each stall is where an enable closes the loop; when
  bias-ok flips is set by the start-up cell, which is why changes inside
  error_amp do not move it.

- A third round took the folds out one by one in a scratch copy, with the
  same 24 runs and ngspice's progress messages. With every follower enable
  driven from ideal sources for the selected rail, 3 of 24 converged. Taking
  out, in turn, the release of VREF by bias-ok, the hysteresis of the start-up
  cell's VIN33 and VIN18 comparators, the hysteresis of rail_driver's OUT
  comparator, the cross-coupling of the VMAX18 selector's NANDs and the
  turn-off of the start-up kick each let further runs through: tt at code 0
  on the 3.3 V rail once the start-up hysteresis went, ff_hot at code 15 once
  the OUT comparator's hysteresis went, tt on the 1.8 V rail once the
  selector latch went, and ss_cold on both rails once the kick stayed on. tt
  at code 7 on the 3.3 V rail, where OUT (1.7 V) sits on the comparator's
  threshold of VIN18 - 0.1 V, still stalled near a gmin of 3e-11. With all
  of these parts forced or taken out at once (the kick left on), 15 of the 24
  runs converged and the others, all at tt or on the 1.8 V rail at code 0,
  stalled near a gmin of 3e-11, so at least one more such part remains. These
  copies only map the folds; several of them change what the circuit does.

So the gmin path of ngspice crosses a fold at every part of the regulator
with two states or a switched loop: the start-up kick, the hysteresis of the
three comparators, the selector latch, the release of VREF, and the enables
that close the loop. Each of these is where the solution must jump, and
ngspice's stepping cannot jump.

Next. Each of these parts needs a single DC state for every input level, or
the operating point stays out of ngspice's reach. Candidates for the next
round: a start-up kick that tapers off with the core current instead of being
cut by a comparator; comparators without DC hysteresis, with the chatter
margin taken by a filter or a delay instead; a selector driven by gates whose
state follows the comparator alone; and follower enables and a VREF release
that hand over continuously. Moving error_amp's enable switches to the drain
side of the sources they gate was tried in this round and did not move the
stall, so the enables' effect on the loop, not the bias lines, is what folds.

Fourth round. Runs of a plain .op of scratch copies of the cells, with
ngspice's progress messages, at the same 24 conditions:

- With every supply and pin source scaled to 1 % or 5 % of its value, where
  every device is off and no part can have two states, the plain .op still
  failed: dynamic gmin stepping reached its last step and the final solve
  without the stepping conductance gave NaN, with singular-matrix warnings at
  nodes of the feedback string and at a level-shifter output that drives only
  switch gates. At 0.2 % it converged. With a 1e12 Ohm shunt on every node
  (`.option rshunt`) the runs at 1 % and 5 % converged, and source stepping of
  the whole regulator at tt went on to 1.3 % of the supplies (0.17 % without);
  with 1e10 Ohm it reached 53 % and stalled there. So the last step of either
  method also fails on nodes whose only DC paths at low bias are off devices,
  whatever the folds; a shunt that large on every node is no fix, since the
  bias-line filters carry picoamperes.
- A copy with the hysteresis of the three comparators, the cross-coupling of
  the selector NANDs and the gate-off terms of both follower enables taken out
  converged at 0 of 24 conditions; with the start-up kick also held on, 0; with
  the release of VREF by bias-ok taken out instead, 1; with all of those and
  the four enables driven from ideal sources, 8. Ideal enables on the first
  copy alone gave 4.
- More Newton iterations per step (itl1 and itl2 at 1000) gave 1 of 24, and
  the KLU solver 0 of 3.
- A DC sweep that falls back to a transient operating point takes the sources'
  values at time 0, which in the board harness are 0 V, so the sweep points
  after such a fall-back start from a dead circuit. Some DC-sweep states of
  earlier rounds came from that, not from the circuit.

This is the fourth recorded attempt. The operating point stays open in
signoff/pending.

Resolution. The parts that fold the homotopy path are bistable by design, so
an operating point found from zero was the wrong demand. Every bench of the
whole regulator now powers it up from its pins in the same run
(benches/from_power_up.py) and solves its operating point from the end state
as nodesets. The harness starts every source at its end value for that
operating point, so a bench's event follows from a converged state. Every such
bench prints VOUT's error there, and a row holds it within 1 %. In the first
runs at tt an operating point at 0.1 mA from the nodesets of a 10 mA state, and
the other way round, fell into the dead state (VOUT 0.2 mV and 13 uV), so the
loop-gain bench powers up once for each load.
