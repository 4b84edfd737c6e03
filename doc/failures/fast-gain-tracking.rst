Fast gain that drifts over the resistor corners
===============================================

The fast path of the error amplifier has a gain of gm x R, where gm
belongs to the input pair and R is the gain resistor between the replica
node and the x node. The pair's tail is a copy of the bandgap's PTAT current,
delta VBE over the rppd resistor R1, so gm is set by rppd.

Cause. The gain resistors were rhigh. rhigh moves by about +45 % at ss_cold and
-34 % at ff_hot against +9 % and -9 % for rppd, so the gain followed the ratio
of the two types. In the loop block bench at 1.0 V, 10 mA, 0.47 uF and 5 mOhm
on the 1.8 V rail it read 38.6 dB at ss_cold, 36.1 dB at tt and 33.0 dB at
ff_hot. At ss_cold the loop crossed over at 1.0 MHz with 37.9 degrees.

Fix. The gain resistors XR18 and XR33A to XR33C are rppd, so gm x R is a ratio
of like resistors times ln(8) over the slope factor. The base segment is
587 kOhm at tt, which sets codes 0 to 3 near 34 dB. The lower base resistance
also moves the x-node pole above 3 MHz. You can check the figures with the
loop block bench, which runs from the bandgap cell's own bias.

=========  ======  ===========  ==============  ==========  ========  =========  ==========
Corner     Rail    Gain 10 kHz  Crossover       Margin      x pole    Gate pole  FB pole
=========  ======  ===========  ==============  ==========  ========  =========  ==========
ss_cold    1.8 V   34.0 dB      612 kHz         55.6 deg    3.10 MHz  4.38 MHz   3.19 MHz
ss_cold    3.3 V   34.3 dB      478 kHz         63.6 deg    3.08 MHz  6.35 MHz   3.30 MHz
tt         1.8 V   34.0 dB      573 kHz         60.0 deg    3.40 MHz  4.85 MHz   3.35 MHz
tt         3.3 V   34.2 dB      446 kHz         66.9 deg    3.38 MHz  7.01 MHz   3.47 MHz
ff_hot     1.8 V   33.6 dB      523 kHz         64.1 deg    3.71 MHz  5.20 MHz   3.51 MHz
ff_hot     3.3 V   33.9 dB      406 kHz         69.9 deg    3.69 MHz  7.57 MHz   3.66 MHz
=========  ======  ===========  ==============  ==========  ========  =========  ==========
