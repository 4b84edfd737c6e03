Device noise totals that do not add up
======================================

Seen in the noise bench. The integrated noise that ngspice reports for each
device of the kit's compiled models (onoise_total_DEVICE in the second noise
plot) summed to 12.7 mVrms against a total of 35 uVrms.

Cause. Not found. The spectral densities of the same devices in the first noise
plot are consistent with the total.

Fix. The noise bench writes the densities of the bias path devices, and
benches/post/noise.py integrates them over 10 Hz to 100 kHz. It also
integrates the total density, which lands within 0.2 % of onoise_total. A
single rppd and a single rhigh resistor were checked against 4kTR at 1 kHz.
