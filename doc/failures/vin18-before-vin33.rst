VIN18 up before VIN33
=====================

Seen in benches/rail_order.sp, which holds VIN33 at 0 V for 1 ms with VIN18 up
and then ramps VIN33, with 1.2 V set into 120 Ohm. At tt OUT rose to 1.225 V
before VIN33 came up, and 19.4 mA flowed into the load and the output
capacitor.

Cause, selector. The NANDs that drive the VMAX18 selector ran on VIN33. With
VIN33 at 0 V both selector gates sat at 0 V, and the two switches joined VIN18
to OUT through VMAX18.

Fix, selector. The selector NANDs now run on VHIGH, the higher of VIN33 and
VMAX18. With VIN33 absent both gates sit at VMAX18, both switches are off, and
only the bias-free cross-coupled pair holds VMAX18 at the higher of VIN18 and
OUT.

Still open, follower. The GATE18 follower of error_amp (XMF18) has its body tied
to GATE18 and its drain on VIN33. With VIN33 at 0 V that body diode clamps GATE18
to 0.56 V, the 1.8 V array turns on, and OUT still reaches 1.03 V with the new
rail driver (11.0 mA into OUT at tt). The 3.3 V array, whose gate sits at 0 V,
then carries about 80 mA from OUT back into VIN33. With the body of XMF18 moved
to VSS in a scratch copy of error_amp, the current from VIN18 into OUT stayed
under 1 nA while VIN33 was at 0 V. During the VIN33 ramp the same follower,
whose gate is parked at VIN18 above its drain, still pulled GATE18 down, and
2.1 mA flowed into OUT for a few microseconds (OUT peak 42 mV). A second path
in error_amp, from VIN18 through the body of the replica XMR18 and the drain of
XMQ18 into VIN33, draws 432 uA from VIN18 while VIN33 is absent, though none of
it reaches OUT.
