Power-up stop with the replica's ring on VIN18
==============================================

Seen in the amplifier fixture of the crossings run, once error_amp carried an
isolbox under the replica XMR18 and the follower XMF18. With the replica's
ring on VIN18 and the follower's on VHIGH, the power-up of both the
supply-rejection and the loop-gain bench at fast_hot_low stopped with
"timestep too small" at 1.3 ps, on node vhigh. The same power-up at
ss_mos_bcs_passives had not finished after six minutes, against half a minute
for the others, and its run was ended.

Cause. The power-up starts every node at 0 V with VIN33 and VIN18 at their end
values, so VHIGH is charged through XMWA of rail_driver within picoseconds.
The follower's isolbox puts the kit's well diodes between VHIGH, GATE18 and
VSS, and VHIGH then had only its 40 fF wire load and a few wells of its own.
Runs by hand of that power-up, each to 20 us, located it:

.. list-table:: Power-up at fast_hot_low, 1.8 V rail
   :header-rows: 1

   * - Replica's isolbox
     - Follower's isolbox
     - Result
   * - none
     - none
     - runs through
   * - ring on VIN18
     - ring on VHIGH
     - stops at 1.3 ps on vhigh
   * - none
     - ring on VHIGH
     - stops at 1.3 ps on vhigh
   * - ring on VIN18
     - its p-well diode alone
     - runs through
   * - ring on VIN18
     - its ring diode alone
     - runs through
   * - ring on VHIGH
     - ring on VHIGH
     - runs through

So the stop needs the whole isolbox model on a VHIGH with little capacitance
of its own. The kit marks that model as an initial one, made for reverse bias.

Fix. Both rings are on VHIGH. The replica's ring adds its junctions to VHIGH,
and the power-ups then ran through for the supply-rejection bench at all five
crossings, the loop-gain bench at fast_hot_low and r8, and noise, psrr,
stability, loadstep and rail_change at tt. VHIGH is also the right ring for the
replica, since it is never below the p-well and is not VIN33. When the core
is drawn, the extracted capacitance of VHIGH replaces the estimates, and this
power-up is to be run again at fast_hot_low. rail_order runs no power-up of
this kind and ran through at tt, ss_cold and ff_hot.
