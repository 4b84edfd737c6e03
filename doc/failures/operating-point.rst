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
