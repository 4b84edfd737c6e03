Trim procedure clamped silently
===============================

Seen in the production trim procedure. A reading of 1.08 V at the 1.2 V code
returned word 31 with no error, and a test asserted that result.

Cause. The procedure accepted a reading up to 15 % from its set value and
clamped the corrected word to 0 to 31. The 32 words cover only about 4.3 %
low to 4.6 % high at 0.28 % a code, so a part outside that range came back
with a word that left it off by several percent.

Fix. The procedure raises TrimError when the corrected word falls outside 0
to 31, and names the reading and the word that it would have needed. The
tests now expect that error for readings beyond both ends of the range and
for a corrected word one code past either end.
