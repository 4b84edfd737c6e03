Accuracy bench finished no sample
=================================

Seen in the accuracy bench over 40 mismatch samples. Each sample recorded a
state at every code in one stepping transient and then swept the temperature
from each state. The transient stopped in the npn13G2 models in most samples,
and in 21 of them the first check run fell back to a transient operating
point.

Cause. The plateaus of the state transient, 100 to 200 us, were shorter than
the time constants of the reference filter and the integrator, so the
recorded states were not DC points. A check run that started its operating
point from such a state could not converge to it.

Fix. The bench has no transient. A reading run takes VOUT at code 2 on the
3.3 V rail at 27 C from an operating point with the nominal word 16, and the
trim procedure turns that reading into the word. A check run of the same
sample then sets that word and each valid code by altering the pin sources,
and sweeps the temperature from 27 C to -40 C and to 85 C at 0.1 and 10 mA.
Both runs share one circuit and one seed, so they draw the same sample. Each
run prints VREF at the reading point, and the bench fails when the values of a
sample disagree by more than 100 ppm. A gmin or source stepping failure or a
fall back to a transient operating point fails the run, and the bench stops
ngspice at the first such line.

Still open. The operating point of the whole regulator does not converge
without help. At tt the reading run failed gmin and source stepping and fell
back to a transient operating point, which ended with VOUT at 0.1 mV. In a
scratch run for diagnosis only, with nodesets taken from a power-up
transient, the reading converged at VOUT 1.17025 V (sample 1 at tt), the
procedure returned word 25, and code 0 with that word stayed within 0.13 %
over temperature and load. The next code failed gmin stepping from the same
nodesets. Rows accuracy and function_trimmed give no value until the
operating point converges at every code.
