Accuracy bench: states from one power-up
========================================

The accuracy bench powers each sample up once and takes every figure from
operating points and DC sweeps that start from the states of that power-up.
No figure comes from a transient.

How the bench gets its states
-----------------------------

The power-up runs at the reading point: 3.3 V rail, code 2 (1.2 V), trim word
16, 1 mA and 27 C. It starts as the power-up of the other benches does, with
every source at its end value and every node at 0 V (``uic``), first-order gear,
the loose tolerances of that power-up and a 2 us step cap. Bias-ok rises by
100 us at tt and by 150 us at ss. The run stops at 240 us and writes the 3.3 V
rail state with ``wrnodev``, RAIL_SEL rises at 250 us, and the run writes the
1.8 V-rail state at 320 us. The stop must be cleared with ``delete all`` before
``resume``, or ngspice 45 stops again at the next time step. Each state file
is checked for the time at which it was written and for bias-ok high, and is
turned into ``.nodeset`` lines.

The power-up's cost lies in its switching events, not in its length. In a
power-up at tt (sample 4) run by hand, the first 0.1 us took 14 s, the rise of
bias-ok and the enables from 95 to 110 us took 14 s, and the rail change took
12.5 s, against 0.3 s for each further 100 us of steady state. Operating
points on the 3.3 V rail solved from states written at 200, 300, 450, 600 and
900 us agreed to six digits at tt (sample 4) and at ss nominal, with the same
number of iterations, so neither state needs VREF or OUT settled.

The level shifters and the pins are left out of the nodesets, so that one state
seeds both the reading word and the trim word. The thermal nodes of the
resistors are left out too. Self-heating is off, so they stay at zero. In each
iteration that holds the nodesets, ngspice clears the matrix row of every
nodeset against every node. With these nodes and the feedback string's in,
that took two thirds of an operating point's time, and an operating point took
2.7 s instead of 1.1 s. The feedback string's nodes are seeded (see the last
failure below). With them in, the reading pass at tt nominal took 2.3 s, as
without them.

Passes
------

Every pass prints VREF at 27 C at the reading word, and the bench fails when
the values of one sample differ by more than 100 ppm.

.. list-table::
   :header-rows: 1

   * - Pass
     - Seeded from
     - What it does
   * - read
     - 3.3 V-rail state
     - Prints VREF and VOUT at the reading point. The trim procedure turns
       VOUT into the trim word.
   * - heavy33, heavy18
     - that rail's state
     - Follows the load from 1 mA down to 0.1 mA, first at the reading word
       and then at the trim word. The first point of each sweep is the reading
       point, which gives VREF at the reading word and the trimmed VOUT, and
       the last points are written as states. Then sweeps temperature at
       10 mA with the trim word.
   * - light33, light18
     - half-way between that rail's two states at 0.1 mA
     - Prints VREF at the reading word at 0.1 mA, then sweeps temperature at
       0.1 mA with the trim word.

The light pass starts from half-way because its two kinds of operating point
need different seeds. At 0.1 mA an operating point at the reading word failed
from the state of a trim word 14 words away, and one at 1 mA failed from the
0.1 mA state one word away. A node of the rail driver's off senses whose two
states differ by more than 0.1 V is left out of these seeds, and Newton finds
it from the gate it senses. Such a node sits in its steep part, where a
half-way seed stopped an operating point.

Each temperature sweep runs from 27 C to -40 C and from 27 C to 85 C. The steps are small
at 0.1 mA, where the rail driver's off senses cross their threshold (see the
note on those senses).

.. list-table::
   :header-rows: 1

   * - Sweep
     - Step
   * - Load, 1 mA to 0.32 mA
     - 0.1 decade
   * - Load, 0.32 mA to 0.1 mA
     - 0.005 decade (1.2 %)
   * - Temperature at 0.1 mA
     - 1 C or less
   * - Temperature at 10 mA
     - 22.3 C and 19.3 C

The electronic load takes its level from ISET through a piecewise-linear map
in decades above 0.1 mA, so that a load sweep in equal steps of ISET has these
steps.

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

The runs below were made on the present cells with the bench as described
here. Three runs went in parallel, with other work on the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - err_pct (%)
     - untrimmed_pct (%)
     - trim_word
     - redraw_ppm
     - vout_err_pct (%)
   * - tt, 40 mismatch samples
     - 0.664 worst (sample 5), 35 samples
     - 0.101 to 3.811
     - 2 to 30
     - 0
     - 0.171 worst
   * - tt nominal
     - 0.281
     - 0.156
     - 15
     - 0
     - 0.119, 0.118
   * - ss_cold nominal
     - 0.099
     - 0.600
     - 14
     - 0
     - 0.038, 0.038
   * - ff_hot nominal
     - 0.249
     - 0.102
     - 16
     - 0
     - 0.102, 0.102

The trim words of all 40 readings span 2 to 30, so each sample keeps at least
one word at each end. Five samples gave no figure, each at the rail driver's
GATE18-off sense at 0.1 mA: samples 2, 3, 10 and 15 (trim words 15, 23, 15 and
8) in the load sweep of heavy18, and sample 17 (word 12) at the first
operating point of light18. In every case ngspice started gmin stepping.

The 40 samples took 66.9 core-minutes, measured as the wall time of their run
folders, or 1.70 core-minutes for a sample that ran through. The power-up took
56 to 93 s of a run, and the five DC passes 28 to 42 s.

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

In sample 1 at tt the first operating point at the trim word (13) failed when
the level shifters were in the nodesets, even when seeded from the exact
solution at word 16. The shifter's input transistors overpower its
cross-coupled pair, so its DC solution follows its input, but a nodeset of the
other word holds the latch on the wrong side. With the shifters left out it
converged at both words.

An earlier form of the bench wrote a state at each load and printed VREF in
each check pass from an operating point at the reading word and the check's
load. At tt, sample 4 (trim word 2) then failed in the 1.8 V-rail check at
0.1 mA: the operating point at word 16, 14 words from its nodesets, reported a
singular matrix at internal nodes of two feedback-string resistors (xr216 and
xr217) and started gmin stepping. Solving that VREF at 1 mA instead failed at
tt nominal on the 1.8 V rail, one word away. Both failures and the step sizes
come from the rail driver's off senses, which sit at their threshold at
0.1 mA. The note on those senses lists the cases and the bench's fix.

After the power-up of the other benches changed to start from 0 V with every
source at its end value, the bench's own power-up without ``uic`` started with
a transient operating point. It now uses ``uic`` and the same 2 us cap, and
its 10 us cap, a difference noted before, is gone.

The first run of 40 samples, with the load followed down in steps of
0.02 decade throughout and every node of the off senses in the light pass's
seeds, gave no figure for 9 samples: 8 in the load sweep of heavy18 and one
at the first operating point of light18. In one of them (sample 8) G18OFF
rose from 0.03 V to 3.07 V within a load step of 1.2 % near 0.11 mA, and the
sweep ran through in steps of 0.005 decade. Samples 2 and 3 ran through in
that run and failed in the next one, so the finer steps lower the rate of
these failures but do not remove them.

Nested DC sweeps, which would have carried the state from 1 mA to 0.1 mA at
each temperature in one sweep, failed in all eight cases of tt samples 1 to 4
on both rails. They failed where the inner sweep restarts, even when it
started and ended at the same load so that only the temperature changed by
22 C. A temperature sweep in plain steps of 20 C at 10 mA runs through, so
the restart itself, not the step, defeats Newton. Operating points at -40 C
and 10 mA seeded from the 27 C state failed as well.

ngspice ends a DC sweep once the sum of its steps passes the end by more than
about 2e-13, so 34 steps of -67/34 C lost the point at -40 C. The bench sets
the end of every sweep a millionth of a step past its last point, and fails on
a sweep with a point missing.

The bench itself met no "timestep too small" in these runs.

In the CI run of 3f6604f, after error_amp's bias-line enables changed,
sample 11 at tt gave no figure. The operating point of its reading pass,
seeded from the power-up's state at 240 us, met a singular matrix at node
NTOP_16 of the feedback string on its first iteration, and ngspice started
gmin stepping, which the bench refuses. The feedback string is left out of
the seeds, so its nodes start from zero. The same sample had given its figure
in the CI run of f6884b4, and the other 39 samples met the row in the new
run.

Attempt 1. The feedback string's nodes, all but their thermal nodes, are now
in the seeds. In a copy of the CI run folder of sample 11, the reading pass
with them seeded converged without gmin stepping (VOUT 1.2046 V at the reading
word). A run of the bench through signoff at tt with samples 1 to 11
(`signoff sim signoff/polaris_ldo.toml accuracy --corner tt --samples 11`)
gave a figure for every sample: sample 11 an err_pct of 0.231 % at trim word
15, and samples 1 to 10 and the nominal run the same err_pct and trim words
as in the CI run of 3f6604f. A later run of all 40 samples at tt, on the cells
with the start-up cell's comparator hold XNG33, gave a figure for every
sample: err_pct 0.536 % worst (sample 10), untrimmed_pct 0.033 to 3.905 %,
trim words 2 to 29, redraw_ppm 2.0 at most and vout_err_pct 0.151 % at most.
The same seeds gave other figures than in the earlier runs (sample 5
0.391 % against 0.664 %), so the mismatch draws changed with the netlist.
