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
at 1 uF (design-review fault R25), the change to the 3.3 V rail moves VOUT by
29.4 mV at tt and 41.3 mV at ss_cold (single-corner `signoff sim` runs of the
rail-change bench), against 13.1 mV and 18.3 mV at 1 uF.

A waveform of the run at ss_cold and 0.47 uF shows that this figure is an
overshoot and not the dip of the break-before-make gap. The gap is short: the
1.8 V array carries under 5 uA 0.1 us after RAIL_SEL falls, EN33 rises
0.17 us after it, and VOUT has dipped by 5 mV. VOUT then rises 41 mV above its
level within 0.8 us and is back by 3 us.

Cause, x33 undershoot. While both paths are off, the fold node folda of
error_amp, which both cascodes share, falls from 0.47 V to 0.06 V, and the
gate mg33 of the 3.3 V output mirror (XMP33) is parked at VIN33. When EN33
rises, the cascode XMC33 draws from x33 at once, while the mirror gate still
slews down from VIN33 through its enable switch and sources nothing for some
0.1 us. x33 falls from 3.0 V to 0.4 V against a settled level of 1.19 V,
GATE33 follows to 1.18 V, and the 3.3 V array delivers up to 91 mA for some
0.3 us. The loop then holds the array almost off for 2 us while VOUT comes
back. The same happens at tt (GATE33 to 0.91 V, 89 mA).

Tried in copies of the netlist made for this diagnosis, at ss_cold and
0.47 uF. With the gate of XMP33 tied to pmir at all times (its enable
switches XSM33A and XSM33B removed) x33 falls no lower than 1.1 V and VOUT
moves by 6 mV, most of it the settled difference between the rails. A
cascode that holds folda while both paths are off, alone, still left 9 mV of
overshoot. With the first change and the rail driver below, single-corner
`signoff sim` runs of the rail-change bench from such a copy gave 7.7, 6.2
and 11.6 mV for a change to the 3.3 V rail and 8.6, 13.0 and 6.4 mV for a
change to the 1.8 V rail (tt, ss_cold, ff_hot, the worse of the two
capacitors), which meets the row at every corner. Fix, in error_amp.
XMP33's gate now stays on pmir whether the path is enabled or not. With it,
`signoff sim signoff/polaris_ldo.toml rail_change --corner ss_cold` on
2026-12-25 gave 6.2 mV for a change to the 3.3 V rail and 13.3 mV for a
change to the 1.8 V rail, the worse of the two capacitors.

Rail driver. The break-before-make gap was shortened anyway, since the new
off senses (see the note on the off senses) need GATE18 further from the
array's threshold before they read off. Two switches now take GATE18 to
VMAX18 while the sense still reads the 1.8 V array on, and EN33 rises 0.12 us
after EN18 falls at ss_cold, against 0.17 us before. The change to the 3.3 V
rail then moves VOUT by 18.5 mV at 1 uF and 40.9 mV at 0.47 uF at ss_cold, the
overshoot above unchanged.
