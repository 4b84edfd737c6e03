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

Still open. In the CI run of 0970cff the accuracy bench finished no sample.
Where the state run got through, the first check run, at the reading code
from its own state, often did not converge. Its operating point fell back to
a transient one in 21 of the 40 samples. The state run stopped with "timestep
too small" in most of the others. Rows accuracy and function_trimmed stay
pending.
