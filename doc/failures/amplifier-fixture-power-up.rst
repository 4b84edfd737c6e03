Power-up of the amplifier fixture
=================================

Seen when the amplifier fixture of the crossings (``error_amp_fixture.inc``)
took the real rail_driver cell in place of its stand-in and its benches began
to run from a power-up (benches/from_power_up.py). Two failures came up in
turn, on both rails.

The first power-up at slow_cold on the 1.8 V rail ran to its end with the
bandgap in its zero-current state (VBG at 0.6 uV, the mirror gate at VIN33),
so VOUT read 0.7 uV. The fixture had no start-up cell, only a dummy load on
the kick line. A power-up from 0 V has nothing else to move the core off its
dead state. The fixture now holds the real start-up cell, fed as in the top
cell from an EN level shifter, RSEL and RSELB, and bias-ok, its complement and
the selector enable come from it. At the end of every power-up bias-ok sits at
VIN33 and VREF within 1 % of 0.5 V, which the loop and supply-rejection
benches print.

With the start-up cell in place, 8 of the 10 crossing and rail conditions
stopped at the first step of the power-up with "timestep too small; initial
timepoint", naming the npn of the bandgap's cascode bias (XQB), after the
Newton solve gave NaN at the drain of the bandgap's first mirror device (pa).
A power-up deck of the whole regulator, written by hand with the runner's
settings, passed its first step at five of these conditions. Its supplies come
from the board harness, whose sources have a breakpoint at 1 ns, while the
fixture's were plain DC sources. With every node at 0 V (uic) the first step
carries the whole rail step, and without a breakpoint ngspice took that step
over an interval that Newton could not resolve. Leaving out the start-up cell
or rail_driver, or only the bias-ok line into rail_driver, each let it
through, so no single device was at fault.

Fix. Each fixture supply has the harness's breakpoint at 1 ns
(``pwl(0 {vdd} 1n {vdd})``), so its value is unchanged at every time and in
the operating point. All 10 power-ups then ran through, and each loop-gain run
took under a minute.
