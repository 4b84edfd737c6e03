Dropout sweep lost its first point
==================================

Seen in the dropout bench at ss_cold on the 3.3 V rail at code 15 (2.5 V),
once the power-up from the pins' end values gave that run an operating point.
The deck solved VOUT at the corner's rail and then swept VIN33 down to
2.75 V in 10 mV steps with `dc`. The operating point converged from the
power-up's nodesets, but the sweep's first point, at the same 3.0 V, failed
gmin and source stepping and was solved by ngspice's transient operating
point, which the runner counts as a failed run. The figure it gave then,
0.082 %, came from that fall-back.

Cause. A dc sweep solves its first point afresh, from the nodesets and the
junctions' initial guesses, not from the operating point solved just before
it, and at -40 C the error amplifier and the gate follower sit at their
limits in dropout, where Newton from that start does not converge.

Fix. The deck has two states. The power-up holds the active rail at the
corner's value until 1.5 ms, then lowers it in 10 us to 250 mV above the
top code and writes the second state 0.3 ms later. Each state's operating
point is solved from its own nodesets, and benches/post/dropout.py takes the
error between the two. `signoff sim signoff/polaris_ldo.toml dropout --corner
ss_cold` then gave 0.079 % on the 3.3 V rail and 0.0008 % on the 1.8 V rail,
with no fall-back.

Second attempt. In the CI run of f6884b4, after the rail driver's off senses
and error_amp's 3.3 V output mirror changed, the operating point of the
second state at ss_cold on the 3.3 V rail failed gmin and source stepping
from that state's nodesets, although the power-up had written the state on
the operating branch (OUT 2.505 V, GATE33 1.64 V, bias-ok high). ngspice's
transient operating point then fell into the bandgap's dead state (VOUT
86 uV), and the runner failed the run. The other five runs of the bench gave
their figures (worst 0.207 % at ff_hot). The cause has not been found. The
row stands in signoff/pending with the two attempts recorded here.
