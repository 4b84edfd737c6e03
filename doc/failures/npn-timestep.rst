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

Fix. The benches of the whole regulator run through benches/powered_up.py and
benches/whole_deck.py, which run a stopped transient again, first with its
step cap scaled by 0.6 and then with first-order gear.
DVDD and the pins ramp ahead of the rails except in the start-up bench, which
removed the stop at 16 us. A transient whose end
state alone is used (a power-up before a small-signal analysis, the accuracy
bench's runs) goes straight to first-order gear with trtol=50.
Each stopped attempt keeps its log in the run folder, and a run whose last
attempt stops fails. The 1 TOhm shunt on every node, tried first, cured some
stops at tt but kept every ss_cold power-up from converging, and was taken out.

Still open. The retries are a workaround, not a fix. The bandgap's cascode
bias line vcp drove six cascode gates and the npn QB with no decoupling, and
it slewed at 2.95 V/us during the start-up kick at ss_cold. A 1.9 pF cap_cmim
from VIN33 to vcp now cuts that to 0.47 V/us. The bandgap block benches ran
through before and after this change, so the stop could not be reproduced at
block level, and the change has not yet been shown to remove the stops in the
whole regulator. A power-up before the loop-gain analysis at tt, on the
3.3 V rail at 2.5 V, 0.1 mA, 2.2 uF and 0.1 Ohm, still stopped in a signoff
sim run after the change.

The slow-rail power-up at tt (0.47 uF, 1.8 V rail, top code, VIN18 ramping
over 10 ms) stopped twice in single-corner `signoff sim` runs both before the
selector enable of R11 went in (at 0.85 ms, naming the bandgap's Q3) and after
it (at 7.95 ms, naming Q3 and then Q1), and passed on the third attempt with
first-order gear each time, so the selector enable did not add this stop.
