No operating point for the whole regulator
==========================================

Seen in the noise, supply-rejection and stability benches. The operating point
failed through gmin and source stepping, and ngspice fell back to a transient
operating point that ended with the core off and VOUT near -1 V. The noise
bench then printed 3 uVrms, a figure of a dead circuit.

Cause. The regulator has several bistable parts (bandgap core, level
shifters, bias-ok, the VMAX18 selector) and many high-impedance nodes. A
hand-written set of node voltages did not help, partly because each cap_cmim
has an inner node behind 55 mOhm that holds its outer node at the start value.

Fix. The small-signal benches run in two passes (benches/powered_up.py). A
power-up transient writes every node voltage, and these become the nodesets of
the second pass, whose operating point then converges in one step. Any fall
back to a transient operating point fails the run. The accuracy bench needs an
operating point at every code and temperature, and the nodesets of one power-up
only reach the codes next to it, which is why that row is not measured yet.

A power-up of 1 ms, tried to shorten the sign-off run, left the state outside
the basin at ss_cold, where the soft-start is slowest, and several stability
runs there fell back to a transient operating point. The power-up is back at
2.5 ms, which converged at ss_cold in a two-pass run at the 1.3 V code.
