Rail-driver threshold bench with real bias cells
================================================

Seen when the ideal 1 uA sources on IBDRV of the rail-driver threshold bench
(``benches/blocks/rail_driver_threshold.sp``) were replaced by four bandgap
cells, one per driver, at slow_cold. The operating point failed through gmin
and source stepping, ngspice fell back to a transient operating point, and
each bandgap settled in its zero-current state (IBDRV at 0.16 V). The drivers
never enabled, so every threshold measure found nothing and the rows had no
value.

Cause. The bench with ideal sources already reached its operating point only
through the transient fall-back, because of the comparator hysteresis and the
gate latches of the driver. A bandgap has a second, dead state, and nothing
kicks it out of that state in the fall-back.

Fix. The bench now powers itself up as the regulator does. VIN33 ramps from
0 V in 20 us, each bandgap has its own start-up cell, and bias-ok, its
complement and the selector enable come from those cells instead of sources.
The sweeps of OUT start at 300 us, after bias-ok has risen, and the bench
prints the lowest bias-ok level during the sweeps. At slow_cold and
fast_hot_low the thresholds then read 74 and 122 mV below VIN18.
