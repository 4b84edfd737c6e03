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

Cause, bias line. A second set of runs by hand split the ripple inside
error_amp. Each PMOS current source on the filtered bias line pb got its own
supply and gate source, so that only its drain conductance acted, and one more
case moved pb alone against the sources of all its devices. What the cases
leave is the part from outside error_amp.

.. list-table:: Ripple at OUT at 10 kHz from each path, fast_hot_low, 1.8 V array
   :header-rows: 1

   * - Path
     - Before (dB at deg)
     - After (dB at deg)
   * - pb against VIN33, at every PMOS on the line
     - -47.1 at 0
     - -91.5 at -1
   * - drain conductance of the tail XMT
     - -73.0 at 1
     - -73.0 at 1
   * - drain conductance of XMQ18
     - -73.8 at -1
     - -73.8 at -1
   * - output mirror
     - -66.4 at -173
     - -66.4 at -173
   * - VHIGH at the drain of XMF18
     - -60.9 at -177
     - -60.9 at -177
   * - outside error_amp
     - -64.9 at -108
     - -64.9 at -108
   * - total
     - -49.1 at -10
     - -58.9 at -147

pb did not follow VIN33. At 10 kHz its ripple was 0.983 of VIN33's. The filter
resistor XRF2 is 17 mm of rhigh over the substrate, and the half of its body
capacitance at the pb end, 0.8 pF, together with the gate-drain overlap of the
devices on the line, formed a divider of 1.7 % to VSS against the 55 pF of
XCF2. Every PMOS on the line then saw that part of the ripple between gate and
source. At q18 it became -37.8 dB through the gm of XMQ18 against the replica
diode, and the tail and the integrator added their share.

Fix. XRF2 is drawn over an n-well on VIN33, which the kit's LVS takes as the
resistor's body terminal, so its body capacitance now follows the rail. pb
follows VIN33 to 0.998, q18 carries -54.8 dB of the ripple, and the rejection
at fast_hot_low is 58.9 dB. The paths that remain are the mirror and VHIGH, in
phase with each other, and the blocks outside error_amp.

`signoff sim crossings/polaris_ldo_crossings.toml error_amp_psrr --corner C`
gave these rejections of VIN33 at 10 kHz before and after the fix. VOUT, bias-ok
and VREF did not move, and the VIN18 rejection is the same to 0.01 dB.

===================  =================  =================
Crossing             1.8 V array (dB)   3.3 V array (dB)
===================  =================  =================
slow_cold            55.4 / 60.9        53.9 / 73.8
fast_hot_low         49.1 / 58.9        47.2 / 62.6
ss_mos_bcs_passives  50.1 / 59.9        48.6 / 65.6
ff_mos_wcs_passives  56.2 / 61.3        53.7 / 68.3
r8                   60.7 / 54.6        53.9 / 73.8
===================  =================  =================

At r8 the figure on the 1.8 V array fell, since the pb path had cancelled part
of the VHIGH path there. At that crossing VHIGH sits 0.22 V below VIN33, and
its ripple is 2.2 times VIN33's because XMWA of rail_driver has only 1.02 V of
gate drive. VHIGH at the drain of XMF18 gives -61.5 dB at OUT, and the paths
outside error_amp give -59.3 dB, in phase with it, which leaves 4.6 dB to the
block budget.
