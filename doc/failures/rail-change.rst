Rail change at 1.2 V and 10 mA
==============================

Seen in benches/rail_change.sp, which powers the regulator up on one rail at
code 2 (1.2 V into 120 Ohm, 1 uF) and changes RAIL_SEL at 1.6 ms. Its row,
rail_change, holds the peak deviation of VOUT from its level before the change
to at most 30 mV (design-review fault R19). Runs of
`signoff sim signoff/polaris_ldo.toml rail_change --corner C --at dir=D` at tt,
ss_cold and ff_hot in both directions gave, before the fixes, 17.6, 23.9 and
13.6 mV for a change to the 3.3 V rail and 23.5, 34.2 and 17.6 mV for a change
to the 1.8 V rail. The row was missed at ss_cold on the change to the 1.8 V rail.

Cause, gate slew. On a change to the 1.8 V rail the 3.3 V array's gate is
pulled off within some 100 ns, and the 1.8 V array conducts only once GATE18
has come down from its off level at VHIGH (3.0 V at ss_cold) to below about
0.8 V. The follower's 10 uA sink slewed the array's gate capacitance at about
0.6 V/us, so for some 3.4 us neither array drove OUT, and 10 mA out of 1 uF
dipped VOUT by 34 mV.

Cause, late sink. With the sink tripled to 30 uA the dip was still 27 mV at
ss_cold. The sink was enabled by a minimum switch on its gate, which had to
charge the 6 pF gate of the wider device from the 2 uA bias line, and GATE18
stayed at VHIGH for about 1 us after EN18 rose.

Cause, integrator reset. On a change to the 3.3 V rail the gap is short, but
the integrator was held at its reset level whenever both paths were off. In
the gap its output moved from 0.766 V to 0.748 V at ss_cold, and VOUT then sat
24 mV low and took some 400 us to recover through the integrator.

Tried and taken out. Overlapping the two followers (the old enable held on for
about 6 us after the select line fell) made it worse, 42 to 61 mV: both output
branches of the folded cascode draw from one fold node, so with both enabled
both x nodes rose and both gates went off together.

Fix. The GATE18 follower sinks 30 uA, with its gate on the bias line and a
switch on its drain side, so the sink acts as soon as EN18 rises. The
integrator is held at its reset level, and the ten extra copies that charge it
are switched in, only while bias-ok is low (a new BOKB port of error_amp), not
whenever both paths are off. The same six runs then gave 11.0, 13.4 and
11.4 mV for a change to the 3.3 V rail and 5.0, 7.5 and 3.6 mV for a change to
the 1.8 V rail (tt, ss_cold, ff_hot).

Cost. The 1.8 V path draws 20 uA more from VIN33 while it is enabled. While
both paths stay off with bias-ok high (VSEL above the 1.8 V rail's range with
RAIL_SEL at 1, where the comparator holds the 1.8 V path off), the integrator
is no longer held and may drift to a limit; the control logic steps VSEL down
before such a change.

At 0.47 uF. Run from the operating point at 0.47 uF with 100 mOhm as well as
at 1 uF (design-review fault R25), the change to the 3.3 V rail dips 29.4 mV at
tt and 41.3 mV at ss_cold (single-corner `signoff sim` runs of the rail-change
bench), against 13.1 mV and 18.3 mV at 1 uF. During the break-before-make
gap the 10 mA load comes from the output capacitor alone, about 21 mV a
microsecond at 0.47 uF, so the gap at ss_cold is near 2 us. Most of it is the
8 uA pull that takes GATE18 up until the off sense of the 1.8 V array reads
it off. Still open: shorten the gap, for example with a stronger pull while
the gate is far from its off level, or by parking GATE18 at VMAX18 rather
than VHIGH while OUT is below VIN18. The row stands in signoff/pending.
