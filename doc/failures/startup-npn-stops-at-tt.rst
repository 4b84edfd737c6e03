Start-up runs that stopped in the bandgap's npn13G2 at tt
=========================================================

Seen in single-corner runs of the start-up deck at tt that set the rail, code
and capacitor by hand, made to check the rail driver. Two runs stopped with
"timestep too small", each naming an npn13G2 instance of the bandgap.

=====================================================  ==================  ============
Run                                                    Rail driver         Stop
=====================================================  ==================  ============
3.3 V rail, code 0, 0.47 uF, VIN18 ramp of 10 ms       before the changes  6.27 ms, XQB
1.8 V rail, code 3, trim word 0, 0.47 uF, 10 ms ramp   after the changes   0.82 ms, XQ3
=====================================================  ==================  ============

The same conditions ran through with the other circuit, and every other
start-up run of those two sessions gave its figures. Both conditions are
combinations that no row runs (the slow VIN18 ramp on the 3.3 V rail, and
the slow ramp at trim word 0). Neither stop lies at an event of the rail
driver: at 0.82 ms VIN18 is still below the 1.45 V threshold of bias-ok, and
6.27 ms lies in the VIN18 ramp with the 3.3 V array regulating. They look
like the stops of the kit's VBIC model described in the note on timestep
stops in long transients, which a small change of the step history moves.

Still open, with that note.
