VIN33 rejection of the amplifier at fast_hot_low
================================================

Seen in the crossings run once the amplifier fixture regulated at every
crossing. On the 1.8 V array at fast_hot_low (ff, bcs, 85 C, VIN33 3.0 V,
VIN18 1.62 V, 1.2 V, 10 mA, 1 uF), the rejection of VIN33 at 10 kHz through
the reference and amplifier is 49.1 dB, against the block budget of 50 dB.
The other crossings give 50.1 to 60.7 dB. Before the fixture was powered up,
its operating point there fell to the bandgap's dead state, and the figure
described an amplifier that was off.

Cause. Runs by hand at that crossing, each with one block fed from a quiet
copy of VIN33, split the ripple at OUT:

.. list-table:: VIN33 rejection at 10 kHz, 1.8 V array, fast_hot_low
   :header-rows: 1

   * - Block on a quiet VIN33
     - Rejection (dB)
   * - none
     - 49.1
   * - bandgap
     - 49.7
   * - start-up
     - 49.1
   * - error_amp
     - 58.2
   * - rail_driver
     - 46.9

The amplifier's own VIN33 path dominates. VREF carries -59.1 dB of the ripple,
-51.5 dB once gained to OUT, and the level-shift node q18 of the 1.8 V path
-36.7 dB. VHIGH follows VIN33 through rail_driver and cancels part of the
amplifier's path, so quieting rail_driver makes the rejection worse.

Fix. None yet. The row stays missed in the crossings run. The amplifier's
VIN33 path on the 1.8 V array needs about 2 dB more rejection at 85 C on fast
devices.
