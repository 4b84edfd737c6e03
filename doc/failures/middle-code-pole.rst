Amplifier output pole at the upper codes on the 3.3 V rail
==========================================================

On the 3.3 V rail the gain resistor of the error amplifier is XR33A alone at
codes 0 to 3 (596 kOhm at tt), and XSS2 and XSS3 add XR33B and XR33C for 834,
1072 and 1310 kOhm at codes 4, 8 and 12. The feedback factor falls as VOUT
rises, so R/VOUT and with it the loop crossover stay nearly the same at every
code. The x33 node pole does not: it falls with R and with the added segments'
own capacitance.

Cause. The loop block bench at 10 mA, 0.47 uF and 5 mOhm with 1 nH shows the
x33 pole under three times the crossover from code 4 upwards. The phase margin
still met 45 degrees, but only by 8.6 degrees at ss_cold and code 12.

Fix. XCS33, a 5 pF cap_cmim, bypasses XR33B and XR33C together. Its corner lies
at 45 kHz at code 12 and 134 kHz at code 4, so the fast gain at 10 kHz falls by
about 0.25 dB at most. Above the corner the x33 node sees XR33A alone, so its pole
returns near that of code 0, and the crossover falls by up to the ratio of XR33A
to the whole resistor. Codes 0 to 3 are unchanged, because both switches then
short the capacitor.

The pole is read where the phase of x33 over FB lags 45 degrees beyond its
value at 10 kHz. This reads lower than the -3 dB point, since the fold and
cascode poles add their lag. The table gives the worst case, 10 mA, 0.47 uF and
5 mOhm, before and after the fix.

========  ====  ===========  ===========  ===========  ===========  ==========
Corner    Code  Margin       Crossover    x33 pole     Pole ratio   Gain 10 kHz
========  ====  ===========  ===========  ===========  ===========  ==========
ss_cold   4     60.8 / 65.1  468 / 351 k  1.38 / 1.80  2.96 / 5.13  37.1 dB
ss_cold   8     55.3 / 67.7  450 / 274 k  1.03 / 1.90  2.30 / 6.95  38.8 / 38.6
ss_cold   12    53.6 / 68.6  430 / 225 k  0.87 / 2.01  2.03 / 8.96  40.5 / 40.3
ss_cold   15    58.0 / 69.0  379 / 196 k  0.87 / 2.01  2.31 / 10.2  40.6 / 40.4
tt        8     59.7 / 67.5  424 / 261 k  1.12 / 2.01  2.66 / 7.71  38.5
tt        15    61.4 / 67.7  365 / 191 k  0.95 / 2.11  2.59 / 11.0  40.5 / 40.3
ff_hot    12    62.1 / 66.0  377 / 202 k  1.02 / 2.18  2.71 / 10.8  39.8 / 39.7
========  ====  ===========  ===========  ===========  ===========  ==========

Margins are in degrees and poles in MHz. At 2.2 uF the fix lowers the margin
from about 82 to 65 degrees at codes 12 and 15, because the crossover then lies
near the bypass corner. Noise and supply rejection at 1.2 V do not change,
since XCS33 is shorted at that code.

What was not run. The load-step block bench at 2.5 V on the 3.3 V rail gave no
figure before or after the fix, so the effect of the lower crossover on the
load step is open. At tt, code 12 the fixture's operating point did not
regulate before the fix.
