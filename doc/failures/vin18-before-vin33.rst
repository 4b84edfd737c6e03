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

Second path. In error_amp the replica XMR18 of the GATE18 follower had its
p-well on VIN18, like its source. With VIN33 at 0 V nothing holds q18 up, so
the diode from that p-well to the drain q18 conducted, and q18 emptied into
VIN33 through the drain diode and the reversed channel of XMQ18, whose n-well
is on VIN33. None of it reached OUT, but VIN18 powered the absent VIN33.

Fix, second path. The p-well of XMR18 now reaches VIN18 through a PMOS switch,
XSW18, which is on while EN18 is high. Its gate comes from an inverter on
VHIGH, so while VIN33 is absent the gate sits at VHIGH, which then follows
VMAX18, and the switch is off. The source stays on VIN18, and the channel
cannot carry current from VIN18 either, since with q18 below VIN18 its gate
equals its source. The switch carries only the p-well's junction current, so
the level of q18, its headroom (design-review fault R8) and the rejection are
unchanged. A first version switched the replica's source instead. Its
on-resistance, modulated by VIN18, lowered the VIN18 rejection at fast_hot_low
from 50.6 to 49.0 dB.

The table gives `signoff sim signoff/polaris_ldo.toml rail_order --corner C`
on the 1.8 V rail, before and after the fix. The static current from VIN18 is
read with VIN33 at 0 V, 10 us before its ramp starts. The peaks are the
bench's ivin18_peak_ua and iorder_peak_ua over the whole window.

=======  =========  ============  ===============  ================
Corner   VIN18 (V)  Static (uA)   Peak from VIN18  Peak into OUT
                                  (uA)             (uA)
=======  =========  ============  ===============  ================
tt       1.8        431.5 / 0.86  431.5 / 10.4     3.72 / 4.24
ss_cold  1.62       117.8 / 0.53  117.8 / 4.94     2.62 / 2.85
ff_hot   1.98       837.3 / 1.48  837.3 / 4.61     1.50 / 1.57
=======  =========  ============  ===============  ================

Almost all of the static current that is left is the divider of VIN18 in the
rail driver's comparator, about 2 MOhm to VSS. The peaks come during the VIN33
ramp, where SELOK rises and the selector's NANDs switch on VHIGH. VHIGH then
dips for a few nanoseconds and recharges from VIN18. The same event reached
9.4 uA from VIN18 at tt before the fix, hidden under the old static current.
The isolated p-wells below add their rings to VHIGH and raise the peak into
OUT at tt from 3.67 to 4.24 uA, against 10 uA for row rail_order.

Isolated p-wells. XMR18 and XMF18 are the only hv NMOS devices whose bodies are
not on VSS, so the core can be drawn only if SG13G2 has an isolated p-well. It
has. The kit's SG13G2 Process Specification (Rev. 1.2) offers isolated NMOS
devices for both gate oxides (section 1), lists a triple-well step in its
processing sequence (section 1.1), and gives process-control parameters for
the HV-iNMOS (section 2.6, threshold 0.70 V at 10 x 0.45 um, as for the
HV-NMOS). In layout an n-well ring over nBuLay encloses the p-well. The
kit's LVS derives that p-well as a net of its own, takes the bulk of a MOS
device inside it from there, and extracts the box as an isolbox device with
three terminals (p-well, ring, substrate), which the isolbox PCell draws and
the kit's diode library models. The MOS device itself keeps the sg13_hv_nmos
model. error_amp therefore carries an isolbox under each of the two devices,
XIR18 and XIF18, estimated at 12 x 10 um until the core is drawn.

Both rings are on VHIGH, which is never below either p-well. A ring on VIN33
would bring the back-feed back through the p-well-to-ring diode while VIN33 is
absent. With the replica's ring on VIN18 the fixture's power-up stopped at
fast_hot_low (see the failure note on the power-up stop with the replica's
ring on VIN18).

Window at ff_hot. In the CI run of c07cddc the row read 130 mA at ff_hot on the
3.3 V rail and 17.7 mA on the 1.8 V rail. Saved waveforms of the 3.3 V-rail
run show VIN18 supplying about 1.2 uA throughout: bias-ok rose at 1.0994 ms,
before the end of the VIN33 ramp at 1.1 ms that closes the bench's window, and
the 3.3 V array then charged OUT. The bias-ok current check, which now has more
margin, decides earlier at ff_hot than before. The window must end where an
array may first conduct. A window ending at bias-ok's mid-level crossing still
caught the rising enable at ff_hot and found no crossing within the run at
ss_cold, so the bench is unchanged and the row stands in signoff/pending.
