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
took 30 minutes with two cores (``-j 2``). Its verdict, each run's deck and log, and the
results table are under ``build/signoff/polaris_ldo_crossings/``. To run one
bench at one crossing while you work, use for example::

    signoff sim crossings/polaris_ldo_crossings.toml fb_string_codes --corner fast_hot_low

Each row's description says whether its limit is the specification's or a
block budget. The amplifier benches run on each rail and hold VOUT at 1.2 V
with 10 mA into 1 uF.

Results
-------

The last full run was made on 2026-12-24 at commit 482dd61, on the working
tree with uncommitted changes to cells and benches. Its verdict was SIGNOFF FAIL,
with 11 of 19 rows met. The table was copied from the run's
``spec/table.md``. Worst is the figure furthest toward the limit over the
five crossings, and Where names that crossing.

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
     - 1.2323 ms
     - slow_cold
     - met
   * - VREF at the end of the power-up within the trim range, a block budget
     - 0.48 to 0.52 V
     - 0.50369 V
     - ff_mos_wcs_passives
     - met
   * - VOUT on the 1.8 V array within the specification's 1 % band
     - 1.188 to 1.212 V
     -
     -
     - not measured
   * - Loop phase margin on the 1.8 V array, the specification's limit
     - at least 45 deg
     -
     -
     - not measured
   * - Amplifier gain from FB to GATE18 at 1 Hz, a block budget
     - at least 60 dB
     -
     -
     - not measured
   * - VIN33 less the level-shift node q18 of the 1.8 V path, a block budget
     - at least 0.15 V
     -
     -
     - not measured
   * - VOUT on the 3.3 V array within the specification's 1 % band
     - 1.188 to 1.212 V
     -
     -
     - not measured
   * - Loop phase margin on the 3.3 V array, the specification's limit
     - at least 45 deg
     -
     -
     - not measured
   * - Amplifier gain from FB to GATE33 at 1 Hz, a block budget
     - at least 60 dB
     -
     -
     - not measured
   * - Rejection of VIN18 at 10 kHz on the 1.8 V array, the specification's limit
     - at least 40 dB
     - 53.246 dB
     - slow_cold
     - met, see below
   * - Rejection of VIN33 at 10 kHz through the reference and amplifier on the 1.8 V array, a block budget
     - at least 50 dB
     - 55.453 dB
     - slow_cold
     - met, see below
   * - Rejection of VIN33 at 10 kHz on the 3.3 V array, the specification's limit
     - at least 40 dB
     - 47.239 dB
     - fast_hot_low
     - met, see below
   * - VIN18 less OUT where the comparator turns the 1.8 V path off, VIN18 at the corner's value, a block budget
     - at least 0 V
     - 0.073778 V
     - r8
     - met
   * - VIN18 less OUT where the comparator turns the 1.8 V path off, VIN18 at 1.98 V, a block budget
     - at least 0 V
     - 0.073778 V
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
     - 2075.3 Ohm
     - fast_hot_low
     - missed
   * - String and selector noise referred to OUT at 1.2 V, 10 Hz to 100 kHz, a block budget
     - at most 15 uVrms
     - 13.539 uVrms
     - fast_hot_low
     - met

Missed and unmeasured rows
--------------------------

The tap-selector path of the feedback string reaches 2075.3 Ohm at
fast_hot_low, against its budget of 2 kOhm. It stays between 1456 and 1770
Ohm at the other crossings. The FB pole and the string noise (13.5 uVrms)
still meet their budgets there.

The seven loop-gain rows were not measured, because the amplifier bench
found no regulating operating point at some crossings, and signoff voids a
row with a missing run. ngspice's operating point failed through gmin and
source stepping and fell back to a transient operating point, which settled
with VOUT near 0 V. This happened on the 1.8 V rail at fast_hot_low,
ss_mos_bcs_passives, ff_mos_wcs_passives and r8, and on the 3.3 V rail at
ff_mos_wcs_passives and r8. Where the bench did regulate, its figures were
as follows.

.. list-table:: Loop-gain bench where it regulated
   :header-rows: 1

   * - Crossing and rail
     - VOUT (V)
     - Phase margin (deg)
     - Gain at 1 Hz (dB)
     - q18 headroom (V)
   * - slow_cold, 1.8 V
     - 1.2039
     - 78.2
     - 89.5
     - 0.650
   * - slow_cold, 3.3 V
     - 1.2039
     - 80.1
     - 90.3
     -
   * - fast_hot_low, 3.3 V
     - 1.1954
     - 82.6
     - 84.8
     -
   * - ss_mos_bcs_passives, 3.3 V
     - 1.1969
     - 82.6
     - 88.2
     -

The supply-rejection bench uses the same fixture and fell back to a transient
operating point at the same six conditions. Its figures there (70.6 to 144.4 dB) describe a regulator that is
off, so the three rejection rows are met only at slow_cold on both rails and
at fast_hot_low and ss_mos_bcs_passives on the 3.3 V rail. The VOUT of
1.1954 V at fast_hot_low on the 3.3 V rail and of 1.1969 V at
ss_mos_bcs_passives lie within the 1 % band.
