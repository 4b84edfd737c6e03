Load pulled the output below ground
===================================

Seen in the power-up of the noise, supply-rejection and stability benches at
10 mA. OUT fell to -5.4 V in the first 60 us, before the pass array could
conduct, and came back to 0 V only at 140 us. Those power-ups were slow and
stopped with "timestep too small" at tt.

Cause. The benches loaded OUT with an ideal current source, which keeps
drawing 10 mA from the output capacitor whatever its voltage. A real load,
the synthesizer or an electronic load, stops drawing current as its supply
falls to zero.

Fix. The benches load OUT with iload x v / sqrt(v^2 + (20 mV)^2), a current
sink that holds iload down to about 0.1 V and falls to zero at 0 V. Its
small-signal conductance is 4 uS at 1.0 V and 10 mA, which is negligible
against the loop. The power-up at tt then took 57 s in place of 136 s, and
the failing power-ups at tt and ss_cold ran through.
