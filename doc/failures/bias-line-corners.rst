Bias-line filters above 100 Hz
==============================

The amplifier's NMOS bias line is filtered by XRF1 and XCF1, and its PMOS line
by XRF2 and XCF2 to VIN33. Both corners must stay below 100 Hz at every corner,
so that the bias current's noise does not reach the gate through I x R.

Cause. XRF2 was 17.5 MOhm with 20 pF, which put the PMOS line at 460 Hz at tt
and 775 Hz at ff_hot. XRF1 was 17.5 MOhm with 110 pF, 82 Hz at tt but 140 Hz at
ff_hot, because rhigh falls by a third there.

Fix. XRF1 is 28 MOhm (16 segments) with the same 110 pF, and XRF2 is 56 MOhm
(32 segments) with 55 pF. From the simulated R and C of each corner, both lines
sit near 52 Hz at tt, 87 Hz at ff_hot and 32 Hz at ss_cold. The bypass
switches still charge the capacitors while both paths are off. What the
enables then do to the lines is in the note on the bias lines moved by the
path enables.
