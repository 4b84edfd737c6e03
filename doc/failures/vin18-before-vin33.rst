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

Cause, follower. The GATE18 follower of error_amp (XMF18) has its body tied to
GATE18 and had its drain on VIN33. With VIN33 at 0 V that body diode clamped
GATE18 to 0.56 V, the 1.8 V array turned on, and OUT still reached 1.03 V with
the new rail driver (11.0 mA into OUT at tt). The 3.3 V array, whose gate sat at
0 V, then carried about 80 mA from OUT back into VIN33.

Fix, follower. The follower's drain is on VHIGH, which rail_driver now brings
out as a port. While VIN33 is present VHIGH is VIN33, so the path is unchanged
in use. While VIN33 is absent VHIGH follows VMAX18, the off level of GATE18, and
the diode has no forward bias. In `signoff sim signoff/polaris_ldo.toml
rail_order --corner tt` the current from VIN18 into OUT fell from 11.7 mA to
2.1 mA and OUT's peak from 1.05 V to 42 mV. With VIN33 held at 0 V, GATE18 now
sits at 1.8 V and OUT at 0 V.

Cause, selector during the VIN33 ramp. 2.1 mA still flowed for a few
microseconds while VIN33 passed about 0.7 to 1.5 V. The comparator and its
buffers then had no bias (IBDRV comes from the bandgap, which is not up yet), so
OL and OLB sat at undefined levels below VHIGH. In a waveform read from the same
bench the selector's NANDs, which run on VHIGH, let GB fall, XMSB joined VMAX18
to OUT (VMAX18 fell to 1.19 V with OUT near 0 V), and VIN18 fed OUT through the
source-to-well diodes of the 1.8 V array. A bias-free pull of the comparator
stage towards "OUT reads low" (0.25 uA) was tried first and made it worse
(2.8 mA, and a stopped run on the 1.8 V rail), because the stage output was
still pulled below ground during the ramp; it was taken out.

Fix, selector enable. startup now brings out SELOK, the AND of its core-current
check and its VIN33 check, which depends on neither VIN18 nor the enable pin.
The selector's NANDs take SELOK as a third input, so both switches stay off
until the comparator has bias and headroom, and the bias-free cross-coupled pair
holds VMAX18 at the higher of VIN18 and OUT until then. With `signoff sim
signoff/polaris_ldo.toml rail_order --corner C` the peak current into OUT was
8.4 uA at tt, 6.3 uA at ss_cold and 3.9 uA at ff_hot, within the 10 uA of row
rail_order; most of it is the output capacitor's current from the switching
edges, and OUT stayed within 31 uV of 0 V. Those runs were made before the
wire loads of R17 went in. In the CI run of de82e69, with them, the row read
3.07 uA at tt, 2.71 uA at ss_cold and 1.55 uA at ff_hot.

Second path. In error_amp, a path from VIN18 through the body of the replica
XMR18 and the drain of XMQ18 into VIN33 draws 432 uA from VIN18 while VIN33 is
absent, though none of it reaches OUT.

Window at ff_hot. In the CI run of c07cddc the row read 130 mA at ff_hot on the
3.3 V rail and 17.7 mA on the 1.8 V rail. Saved waveforms of the 3.3 V-rail
run show VIN18 supplying about 1.2 uA throughout: bias-ok rose at 1.0994 ms,
before the end of the VIN33 ramp at 1.1 ms that closes the bench's window, and
the 3.3 V array then charged OUT. The bias-ok current check, which now has more
margin, decides earlier at ff_hot than before. The window must end where an
array may first conduct. A window ending at bias-ok's mid-level crossing still
caught the rising enable at ff_hot and found no crossing within the run at
ss_cold, so the bench is unchanged and the row stands in signoff/pending.
