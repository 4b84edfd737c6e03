Off senses of the rail driver at 0.1 mA
=======================================

Seen in the accuracy bench, in every operating point and DC sweep at 0.1 mA.
The GATE33-off and GATE18-off senses of rail_driver compare a 1/500 replica of
the active array with a 0.25 uA sink, so they read the array as off below about
125 uA. At 0.1 mA the active array carries the load and the feedback string's
17 to 42 uA, which puts it at that threshold. Mismatch and temperature move the
threshold across the operating current, and the sense node (D33 or D18) then
swings by volts over a few uA or a few degrees. The inverter behind it (G33OFF
or G18OFF) swings by 3 V within a load step of 1 % or within 2 C.

Neither sense acts on regulation in a steady state. Each one only gates the
enable of the other array, which RAIL_SEL already holds off. It does affect the
simulator, as the table shows. The single operating points were solved at tt
on mismatch samples 1 to 4 on both rails (8 cases each). The sweeps are those
of the bench's own runs at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - What ngspice solved
     - Seeded from
     - Result
   * - Operating point at 0.1 mA, trim word
     - the 1 mA state at the reading word
     - failed in 2 of 8
   * - Operating point at 1 mA, reading word
     - the 0.1 mA state at the trim word
     - failed in 1 of 8, and at tt nominal on the 1.8 V rail
   * - Operating point at 0.1 mA, reading word
     - the 0.1 mA state at the trim word
     - failed in sample 4 on the 1.8 V rail, 14 words away
   * - Both of the above
     - half-way between the 0.1 mA states of both words
     - ran in 8 of 8
   * - Load sweep to 0.1 mA in steps of 0.04 decade
     - its own first point
     - failed at tt nominal
   * - Load sweep to 0.1 mA in steps of 0.02 decade
     - its own first point
     - failed on the 1.8 V rail in 8 of 40 samples
   * - Load sweep to 0.1 mA in steps of 0.005 decade below 0.32 mA
     - its own first point
     - failed on the 1.8 V rail in 4 of 40 samples
   * - Temperature sweep at 0.1 mA in 5 C steps
     - its own first point
     - failed in some samples at tt
   * - Temperature sweep at 0.1 mA in 2 C steps
     - its own first point
     - failed at ss_cold nominal on the 1.8 V rail between 49 and 51 C

In sample 8 on the 1.8 V rail G18OFF rose from 0.03 V to 3.07 V within one
load step of 1.2 % near 0.11 mA. Samples 2 and 3 ran through in steps of
0.02 decade and failed in steps of 0.005 decade, so finer steps make these
failures rarer without removing them.

In the ss_cold case D18 falls smoothly from 1.08 V at 27 C to 0.65 V at 50 C, and
G18OFF rises from 0.04 V at 49 C to 3.0 V at 51 C. ngspice fell back to gmin
stepping there, and the points it then returned from 51 to 55 C had D18 at
20 to 40 uV, against 0.52 V at 57 C. They lie off the branch that the sweep
follows, which is why the bench voids a run on any gmin step. In 1 C steps the
same sweep ran through. Raising the DC iteration limit to 300 did not help.

As a check outside CI, the same cases were run on a copy of the netlist with
XMK33 and XMK18 at l = 40 um. That sinks about 25 nA and sets the threshold
near 12 uA. On that copy the load sweeps to 0.1 mA ran through in steps of
0.04 decade, all 8 cases converged for each of the operating points in the
table with about 40 iterations each, and the temperature sweeps at 0.1 mA ran
through in steps of 22 C and 19 C. The cell itself was not changed.

Cause. The threshold lies inside the operating range. At 0.1 mA and 1.0 V the
active array carries at least 117 uA, and 125 uA reads as off.

Fix in the bench. Operating points solved from the 1 mA state are all at 1 mA
or more and at 27 C. The bench reaches 0.1 mA only by following the load down,
in steps of 0.005 decade below 0.32 mA, at the reading word and at the trim
word. The light pass seeds its operating points from half-way between those
two states, leaves out a sense node that differs between them, and sweeps
temperature in 1 C steps. At tt, 5 of 40 samples still gave no figure, each
at the GATE18-off sense: four in the load sweep and one at the light pass's
first operating point.

Fix in rail_driver. Each sense is now 1/20 of its array and reads the gate
off below 5 uA of array current while its path is enabled, well below the
17 uA that the feedback string alone draws (see the note on the off senses of
the pass arrays inside the load range). The 40 samples had not run again on
the changed cell when this was written.
