Accuracy bench: states from one power-up
========================================

The accuracy bench powers each sample up once and takes every figure from
operating points and DC sweeps that start from the states of that power-up.
No figure comes from a transient.

How the bench gets its states
-----------------------------

The power-up runs at the reading point: 3.3 V rail, code 2 (1.2 V), trim word
16, 1 mA and 27 C. It uses first-order gear and the loose tolerances of the
other power-ups, since only its states are used. RAIL_SEL rises at 400 us in
the same transient. The run stops at 380 us and writes the 3.3 V-rail state
with ``wrnodev``, then resumes to 550 us and writes the 1.8 V-rail state. The
stop must be cleared with ``delete all`` before ``resume``, or ngspice 45
stops again at the next time step. Each state file is checked for the time at
which it was written and turned into ``.nodeset`` lines. The level shifters and
the pins are left out of the nodesets, so that one state seeds both the reading
word and the trim word.

The passes that follow are listed below. Every pass prints VREF at 27 C at the
reading word, and the bench fails when the values of one sample differ by more
than 100 ppm.

.. list-table::
   :header-rows: 1

   * - Pass
     - Seeded from
     - What it does
   * - read
     - 3.3 V-rail state
     - Reads VOUT at the reading point. The trim procedure turns it into the
       trim word.
   * - loads33, loads18
     - that rail's state
     - Sets the trim word, prints VOUT at the reading point, and follows the
       solution by DC sweeps of the load to 0.1 mA and to 10 mA. The last
       point of each sweep is written as a state.
   * - check33light and three more
     - that rail and load's state
     - Sets the trim word and sweeps the temperature from 27 C to -40 C and
       to 85 C.

The DC sweeps take smaller steps at 0.1 mA than at 10 mA, for the reason given
under the failures below.

.. list-table::
   :header-rows: 1

   * - Load
     - Step of the load sweep
     - Step of the temperature sweeps
   * - 0.1 mA
     - 10 uA
     - 2 C or less
   * - 10 mA
     - 0.5 mA
     - 5 C or less

VOUT at every valid code comes from the taps of the feedback string in the
same solution. The loop holds FB at the same level at every code, so VOUT at
code k is V(FB) x V(OUT) / V(TAPk). The bench prints err_pct (the worst error
after trim over every code, load and temperature), untrimmed_pct, trim_word,
redraw_ppm and one vout_err_pct for each rail at the reading point with the
trim word. It fails on a vout_err_pct above 1 %, on a trim word of 0 or 31,
on a sweep that is missing a point, and on any gmin stepping, source stepping
or transient operating point. ngspice prints six digits, so redraw_ppm
resolves about 2 ppm.

Agreement with direct operating points
--------------------------------------

The FB ratio was checked outside CI at tt, mismatch sample 1, 3.3 V rail,
word 5 and 27 C, on the cells as they stood at two points of this work (the
later version adds cap_cmim capacitors to several cells). The estimates
come from an operating point at code 2 seeded from the bench's power-up. The
direct operating point at code 0 converged from the same nodesets, and those
at codes 7 and 15 came from a power-up of their own at that code and word.
Every difference is within 0.006 %, against the 0.02 % allowed. On the newer
cells no direct point at code 15 was found (see the failures below).

.. list-table::
   :header-rows: 1

   * - Cells
     - Load
     - Code
     - From the FB ratio (V)
     - Direct (V)
     - Difference (%)
   * - before
     - 1 mA
     - 0 / 7 / 15
     - 1.00033 / 1.70010 / 2.49252
     - 1.00038 / 1.70007 / 2.49251
     - -0.005 / 0.002 / 0.000
   * - before
     - 10 mA
     - 0 / 7 / 15
     - 1.00031 / 1.70006 / 2.49246
     - 1.00036 / 1.70004 / 2.49246
     - -0.005 / 0.001 / 0.000
   * - after
     - 1 mA
     - 0 / 7
     - 0.980235 / 1.67007
     - 0.980288 / 1.67005
     - -0.0054 / 0.0012
   * - after
     - 10 mA
     - 0 / 7
     - 0.980214 / 1.67004
     - 0.980267 / 1.67001
     - -0.0054 / 0.0018

Runs through signoff
--------------------

The bench was run through ``signoff sim`` at tt for the nominal sample and
mismatch samples 1 to 4 on two cores, in 12.7 core-minutes (about 2.5 a run on
a shared machine), and at ss_cold and ff_hot with 5 C steps at both loads, in
3.6 core-minutes. Sample 4 gave no figure: its check pass on the 1.8 V rail at
0.1 mA reported a singular matrix at internal nodes of two feedback-string
resistors (xr216 and xr217) and started gmin stepping. Its trim word is 2, 14
words from the nodesets of its VREF operating point. Row accuracy therefore
stays unmeasured.

.. list-table::
   :header-rows: 1

   * - Run
     - err_pct
     - untrimmed_pct
     - trim_word
     - redraw_ppm
     - vout_err_pct (3.3 V, 1.8 V)
   * - tt nominal
     - 0.282
     - 0.156
     - 15
     - 0
     - 0.119, 0.118
   * - tt sample 1
     - 0.345
     - 0.865
     - 13
     - 0
     - 0.042, 0.043
   * - tt sample 2
     - 0.251
     - 0.214
     - 15
     - 0
     - 0.062, 0.062
   * - tt sample 3
     - 0.384
     - 2.028
     - 23
     - 0
     - 0.092, 0.091
   * - tt sample 4
     - none
     - none
     - 2
     - none
     - none
   * - ss_cold nominal
     - 0.099
     - 0.600
     - 14
     - 0
     - 0.038, 0.038
   * - ff_hot nominal
     - 0.251
     - 0.102
     - 16
     - 0
     - 0.102, 0.102

Failures met
------------

The first form of the bench read VOUT from a plain ``.op``. It failed gmin and
source stepping at tt and fell back to a transient operating point that ended
with VOUT at 0.1 mV, so no sample gave a figure.

The direct operating point at code 7, solved from the code-2 nodesets, failed
gmin and source stepping and fell back to a transient operating point (a
singular matrix at a resistor node of the feedback string came first). The
next one, at code 15, then ended with VOUT at 0.16 mV. This is why each far
code got a power-up of its own in the agreement check.

The power-up at code 15 and word 5 for the agreement check, on the newer
cells, stopped with "timestep too small" at 292.8 us on node xdut.rsel (tt,
sample 1, 3.3 V rail, 1 mA, first-order gear). It was not run again with other
settings. An operating point at code 15 from the code-7 state failed gmin
stepping.

An operating point at 0.1 mA from the 1 mA nodesets failed gmin and source
stepping at tt, sample 1. The GATE33-off sense of the rail driver sits at its
threshold near 0.1 mA on the 3.3 V rail: its node D33 is at 1.60 V and G33OFF
at 0.47 V, against 3.29 V and 0 V at 1 mA. The sense reads the array off below
125 uA, and at 0.1 mA the array carries the load and the string current,
which is close to that. This is why the loads passes follow the load by DC
sweeps and write a state for each load.

In the first signoff run at tt with four mismatch samples, all four failed
gmin stepping. In sample 1 the first operating point at the trim word (13)
failed in the loads pass, and it still failed when seeded from the exact
solution at word 16. With the nodesets of the level shifters moved to the states of
word 13 it converged, and with those nodesets left out it converged at both
words. The shifter's input transistors overpower its cross-coupled pair, so
its DC solution follows its input, but a nodeset of the other word holds the
latch on the wrong side.

With 22 C steps, and again with 11 C steps, the cold temperature sweep at
0.1 mA fell back to gmin stepping at tt, sample 1, while D33 swung from 1.6 V
to 3.0 V across the span. It ran through with 5 C steps. In the second signoff
run at tt, with the level shifters out of the nodesets, one sample failed in
the load sweep to 0.1 mA with 50 uA steps, one in the same sweep on the 1.8 V
rail, and one in the cold sweep at 0.1 mA with 5 C steps. With 10 uA and 2 C
steps the two 3.3 V-rail cases ran through.

ngspice ends a DC sweep once the sum of its steps passes the end by more than
about 2e-13, so 34 steps of -67/34 C lost the point at -40 C. The bench sets
the end a millionth of a step past the span, and fails on a sweep with a point
missing.

The bench itself met no "timestep too small" in these runs.
