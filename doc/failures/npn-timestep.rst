Timestep too small at power-up
==============================

Seen in the regulation, iq and load-step benches of the whole regulator, at
random times during or after power-up: ngspice stopped with "Timestep too
small", naming an npn13G2 of the bandgap or a level-shifter latch node. The
block benches of the same cells ran through.

Cause. The stops moved with unrelated changes and with the time step, which
points to the solver rather than to the circuit. Several nodes sit between two
series switches that are both off, so their only path to the rest of the
circuit is the minimum conductance of the simulator.

Fix. The sign-off configuration runs every simulation with
``method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e12``. The shunt of
1 TOhm on every node gives those nodes a defined level at 1 pA/V, below the
leakage of the real switches. With it the failing iq and load-step runs at tt
pass. A stop that remains is listed as a pending row, never skipped.
