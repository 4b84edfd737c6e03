Corner crossings
================

The sign-off corners move process, supply and temperature together. The
crossings below combine them the other way, as the specification's ranges
allow, and each block's shortest testbench is run once at each of them,
outside CI. The configuration is ``crossings/polaris_ldo_crossings.toml``, a
signoff configuration of kind models that lists the seven leaf cells, one
bench for each block and the rows that the benches are held to.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors, capacitors, HBT
     - Temperature (C)
     - VIN33 (V)
     - VIN18 (V)
     - DVDD (V)
   * - slow_cold
     - ss
     - wcs
     - -40
     - 3.0
     - 1.62
     - 1.08
   * - fast_hot_low
     - ff
     - bcs
     - 85
     - 3.0
     - 1.62
     - 1.08
   * - ss_mos_bcs_passives
     - ss
     - bcs
     - 27
     - 3.3
     - 1.8
     - 1.2
   * - ff_mos_wcs_passives
     - ff
     - wcs
     - 27
     - 3.3
     - 1.8
     - 1.2
   * - r8
     - ss
     - wcs
     - -40
     - 3.0
     - 1.98
     - 1.08

The r8 crossing is the one where the level-shift node of the 1.8 V path has
the least headroom (design-review fault R8).

Running the crossings
---------------------

Run every bench at every crossing with::

    make crossings

which runs ``signoff run crossings/polaris_ldo_crossings.toml``. The last run
took 28 minutes with three ngspice processes (``-j 3``). Its verdict, each
run's deck and log, and the results table are under
``build/signoff/polaris_ldo_crossings/``. The amplifier runs keep their
power-up deck and log beside the bench's own (``powerup.sp``, ``bench1.sp``).
To run one bench at one crossing while you work, use for example::

    signoff sim crossings/polaris_ldo_crossings.toml fb_string_codes --corner fast_hot_low

Each row's description says whether its limit is the specification's or a
block budget. The amplifier benches run on each rail and hold VOUT at 1.2 V
with 10 mA into 1 uF.

The amplifier fixture holds the real bandgap, start-up cell, level shifters
and rail driver, fed and loaded as in the top cell, with a resistor divider in
place of the feedback string. Its bandgap core, comparators and selector latch
are bistable, so the fixture has no operating point that ngspice finds from
zero. The loop-gain and supply-rejection benches are therefore command benches
that power the fixture up with ``benches/from_power_up.py`` and solve their
operating point from its end state. Both print VOUT, bias-ok and VREF there,
and a row holds VOUT of each bench to the 1 % band, so that no figure comes
from an amplifier that does not regulate.

Results
-------

The last full run was made on 2026-12-25 on the working tree of commit
00bf8fb, with uncommitted changes to the amplifier fixture and its benches,
the tap-selector switches of the feedback string, the string bench and this
configuration. Its verdict was SIGNOFF FAIL, with 20 of 21 rows met. The table
was copied from the run's ``spec/table.md``. Worst is the figure furthest
toward the limit over the five crossings, and Where names that crossing.

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - VREF at trim code 16 within the trim range, a block budget
     - 0.48 to 0.52 V
     - 0.50369 V
     - ff_mos_wcs_passives
     - met
   * - VREF within 1 % of its final value after the VIN33 ramp, a block budget
     - at most 1.5 ms
     - 1.2325 ms
     - slow_cold
     - met
   * - VREF at the end of the power-up within the trim range, a block budget
     - 0.48 to 0.52 V
     - 0.50369 V
     - ff_mos_wcs_passives
     - met
   * - VOUT on the 1.8 V array within the specification's 1 % band
     - 1.188 to 1.212 V
     - 1.2085 V
     - ff_mos_wcs_passives
     - met
   * - Loop phase margin on the 1.8 V array, the specification's limit
     - at least 45 deg
     - 77.872 deg
     - r8
     - met
   * - Amplifier gain from FB to GATE18 at 1 Hz, a block budget
     - at least 60 dB
     - 83.624 dB
     - fast_hot_low
     - met
   * - VIN33 less the level-shift node q18 of the 1.8 V path, a block budget
     - at least 0.15 V
     - 0.29024 V
     - r8
     - met
   * - VOUT on the 3.3 V array within the specification's 1 % band
     - 1.188 to 1.212 V
     - 1.2085 V
     - ff_mos_wcs_passives
     - met
   * - Loop phase margin on the 3.3 V array, the specification's limit
     - at least 45 deg
     - 79.932 deg
     - ff_mos_wcs_passives
     - met
   * - Amplifier gain from FB to GATE33 at 1 Hz, a block budget
     - at least 60 dB
     - 84.791 dB
     - fast_hot_low
     - met
   * - VOUT at the operating point of the supply-rejection bench on the 1.8 V
       array, within the specification's 1 % band
     - 1.188 to 1.212 V
     - 1.2085 V
     - ff_mos_wcs_passives
     - met
   * - VOUT at the operating point of the supply-rejection bench on the 3.3 V
       array, within the specification's 1 % band
     - 1.188 to 1.212 V
     - 1.2085 V
     - ff_mos_wcs_passives
     - met
   * - Rejection of VIN18 at 10 kHz on the 1.8 V array, the specification's limit
     - at least 40 dB
     - 50.592 dB
     - fast_hot_low
     - met
   * - Rejection of VIN33 at 10 kHz through the reference and amplifier on the 1.8 V array, a block budget
     - at least 50 dB
     - 49.131 dB
     - fast_hot_low
     - missed
   * - Rejection of VIN33 at 10 kHz on the 3.3 V array, the specification's limit
     - at least 40 dB
     - 47.178 dB
     - fast_hot_low
     - met
   * - VIN18 less OUT where the comparator turns the 1.8 V path off, VIN18 at the corner's value, a block budget
     - at least 0 V
     - 0.073758 V
     - r8
     - met
   * - VIN18 less OUT where the comparator turns the 1.8 V path off, VIN18 at 1.98 V, a block budget
     - at least 0 V
     - 0.073758 V
     - slow_cold
     - met
   * - High output of the level shifter below VIN33, loaded by a tap-selector bit, a block budget
     - at most 0.05 V
     - 4.4e-16 V
     - slow_cold
     - met
   * - Low output of the level shifter, loaded by a tap-selector bit, a block budget
     - at most 0.05 V
     - 6.2e-08 V
     - fast_hot_low
     - met
   * - Largest resistance of the tap-selector path over the 16 codes, a block budget
     - at most 2000 Ohm
     - 1361.1 Ohm
     - fast_hot_low
     - met
   * - String and selector noise referred to OUT at 1.2 V, 10 Hz to 100 kHz, a block budget
     - at most 15 uVrms
     - 13.233 uVrms
     - fast_hot_low
     - met

The amplifier benches gave these figures at each crossing. Both benches reach
the same operating point from their own power-ups, so VOUT is given once.

.. list-table:: Amplifier benches at each crossing
   :header-rows: 1

   * - Crossing and rail
     - VOUT (V)
     - Phase margin (deg)
     - Crossover (kHz)
     - Gain at 1 Hz (dB)
     - q18 headroom (V)
     - VIN33 rejection (dB)
     - VIN18 rejection (dB)
   * - slow_cold, 1.8 V
     - 1.2039
     - 78.2
     - 245
     - 89.5
     - 0.650
     - 55.4
     - 53.2
   * - slow_cold, 3.3 V
     - 1.2039
     - 80.0
     - 192
     - 90.3
     -
     - 53.9
     -
   * - fast_hot_low, 1.8 V
     - 1.1954
     - 81.4
     - 200
     - 83.6
     - 0.822
     - 49.1
     - 50.6
   * - fast_hot_low, 3.3 V
     - 1.1954
     - 82.5
     - 159
     - 84.8
     -
     - 47.2
     -
   * - ss_mos_bcs_passives, 1.8 V
     - 1.1969
     - 81.3
     - 212
     - 87.3
     - 0.789
     - 50.1
     - 53.9
   * - ss_mos_bcs_passives, 3.3 V
     - 1.1969
     - 82.6
     - 165
     - 88.2
     -
     - 48.6
     -
   * - ff_mos_wcs_passives, 1.8 V
     - 1.2085
     - 78.0
     - 245
     - 86.5
     - 0.922
     - 56.2
     - 55.5
   * - ff_mos_wcs_passives, 3.3 V
     - 1.2085
     - 79.9
     - 191
     - 87.5
     -
     - 53.7
     -
   * - r8, 1.8 V
     - 1.2039
     - 77.9
     - 249
     - 89.4
     - 0.290
     - 60.7
     - 51.7
   * - r8, 3.3 V
     - 1.2039
     - 80.0
     - 192
     - 90.3
     -
     - 53.9
     -

Bias-ok sat at VIN33 at the end of every power-up, and VREF lay between
0.4983 and 0.5037 V. The VIN33 rejection on the 1.8 V array is the row's
figure. On the 3.3 V array VIN33 is the active rail, and the figure is that
of the specification's row.

Missed rows
-----------

The rejection of VIN33 through the reference and amplifier on the 1.8 V array
was 49.1 dB at fast_hot_low in that run, against its block budget of 50 dB.
The amplifier's bias line pb followed only 0.983 of the VIN33 ripple, because
its filter resistor loaded it to VSS (see the failure note on the VIN33
rejection of the amplifier at fast_hot_low). With that resistor drawn over an
n-well on VIN33, single-bench runs of ``error_amp_psrr`` at each crossing on
2026-12-25 gave 54.6 to 61.3 dB on the 1.8 V array, lowest at r8, and 62.6 to
73.8 dB on the 3.3 V array. The whole crossings configuration has not been run
again since that change.

Feedback string
---------------

The tap-selector path stays between 956 and 1361 Ohm over the crossings,
highest at fast_hot_low. The string bench also prints the FB pole, found where
the string's ratio falls 3 dB with the input pair's 4 pF on FB. It lies at
1.05 MHz with the wcs passives and at 1.23 MHz with the bcs passives, against
2.3 to 2.7 MHz for the pair's capacitance behind the string's resistance
alone, because the parasitic capacitance of the string and of the tree-node
keepers also loads FB.
