Bias-ok current check without margin at low trim words
======================================================

Seen in the start-up block bench (``benches/blocks/startup_powerup.sp``) once
it was run at trim words 0 and 31 as well as 16. The current check curok
compares the voltage of IBSU across its rppd sense resistor with VBG. With
1.4 MOhm, that ratio was 1.006 at word 0 at ss_cold, so the check sat on its
threshold. Bias-ok still rose once in each 100 us ramp that was run, but the
start-up cell drew 1.50 uA there instead of 0.71 uA, because the comparator
and its first inverter stayed near their switching point.

Cause. IBSU is a copy of the PTAT current, so the ratio follows absolute
temperature and is lowest at -40 C. Word 0 puts every trim segment of the PTAT
resistor in series and lowers the current by about 8 % from word 16. The
sense and PTAT resistors are both rppd, so the resistor corner cancels in the
ratio, and the margin was set by the sense resistor alone. The comparator had
no hysteresis, so a part whose ratio sat near 1.0 could raise bias-ok late or
let it chatter.

Fix. The sense resistor was raised to 1.87 MOhm (four rppd segments of
w=0.5u, l=90u, b=9). A fifth segment of 117 kOhm (XRS5) lies below them and
is shorted by XNHS while curok is low, so the sense voltage rises by 6 % once
the check is high. In a trip-point run of the cell alone, with VBG held at
0.97 V and a current ramped up and down into IBSU, curok rose at 0.531 uA and
fell at 0.495 uA at tt, a hysteresis of 7.3 % (7.3 % at ss_cold, 7.2 % at
ff_hot). The start-up cell's supply current at word 16 is unchanged
(0.898 uA at tt). The comparator, the kick, the VIN33 and VIN18 comparators,
SELOK and the rise delay of bias-ok were not changed.

The start-up block bench now takes the trim word as the parameter ``trim``
and prints the ratio at the end of the run with the hysteresis segment in
(``curok_margin``) and with it shorted, which is the ratio the rising
decision sees (``curok_rise_margin``). It also counts the rising edges of
BOK (``bok_rises``) and of curok, and prints the delay of BOK from the later
of the last rises of curok and v33ok (``bok_delay``).

Results
-------

The table gives the bench's figures at the project's three corners. The
ratio before the change is that of the old cell in the same bench, with the
trim pins then driven from VIN33 through 10 kOhm rather than through the level
shifters, which moved no figure of the new cell by more than 0.01 %. Every run,
before and after the change, rose bias-ok exactly once, and none stopped.

.. list-table:: Start-up block bench, VIN33 ramp of 100 us
   :header-rows: 1

   * - Corner
     - Word
     - Ratio before
     - curok_margin
     - curok_rise_margin
     - bok_rises
     - bok_time (us)
     - bok_delay (us)
   * - tt
     - 0
     - 1.328
     - 1.881
     - 1.770
     - 1
     - 115.4
     - 50.2
   * - tt
     - 16
     - 1.439
     - 2.038
     - 1.918
     - 1
     - 114.9
     - 50.0
   * - tt
     - 31
     - 1.562
     - 2.213
     - 2.083
     - 1
     - 149.1
     - 66.1
   * - ss_cold
     - 0
     - 1.006
     - 1.425
     - 1.341
     - 1
     - 163.0
     - 76.5
   * - ss_cold
     - 16
     - 1.100
     - 1.559
     - 1.467
     - 1
     - 168.2
     - 79.4
   * - ss_cold
     - 31
     - 1.207
     - 1.711
     - 1.610
     - 1
     - 174.9
     - 83.2
   * - ff_hot
     - 0
     - 1.621
     - 2.297
     - 2.162
     - 1
     - 99.4
     - 42.0
   * - ff_hot
     - 16
     - 1.742
     - 2.468
     - 2.323
     - 1
     - 99.2
     - 42.0
   * - ff_hot
     - 31
     - 1.873
     - 2.653
     - 2.497
     - 1
     - 99.0
     - 42.0

Three further runs of the changed cell passed with one rise of bias-ok. With
VIN33 ramped over 1 ms at ss_cold and word 0, bias-ok rose at 2.81 V. The
same slow ramp at ff_hot and word 31 raised it at 3.03 V. At the fast_hot_low
crossing (ff, 85 C, VIN33 3.0 V) and word 31 the ratio was 2.497, below the
2.653 at ff_hot, because the IBSU cascode runs out of headroom there.

The slow ramp at ss_cold and word 0 with the old cell stopped at 0.574 ms with
"timestep too small" naming the bandgap's XQB, while VIN33 was at 1.72 V and
curok was still low. That is the npn13G2 stop of the bandgap described in
"Timestep too small in long transients". It was not run again with other
settings, so the old cell has no slow-ramp result.

Not run: mismatch samples of the check, and the whole-regulator start-up
bench with the changed cell.
