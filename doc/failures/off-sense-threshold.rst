Off senses of the pass arrays inside the load range
===================================================

Seen in the accuracy bench, whose operating points at 0.1 mA failed Newton in
some mismatch samples, and in the loop-gain bench at tt, where the operating
point at 0.1 mA of code 8 on the 3.3 V rail failed gmin and source stepping
and fell back to a transient operating point. The rail driver senses that
each array is off with a copy of its gate drive: XMD33 or XMD18 was 1/500 of
its array and worked against a 0.25 uA sink (XMK33, XMK18), so the sense read
off below 125 uA of array current. At 0.1 mA of load the active array carries
the load, the feedback string (17 to 42 uA) and the comparator's divider,
some 120 uA. The sense node sat at its threshold, where it swings by volts
for a few uA of array current or a few degrees.

Cause. The threshold was set for the break-before-make of a rail change and
not checked against the load range. With no load the array still carries the
string current, so the threshold must lie well below 17 uA as well.

Fix. Each sense is now 1/20 of its array against the same 0.25 uA, so it reads
off below 5 uA while its path is enabled. The lightest operating point is the
string alone at 1.0 V (17 uA, 3.4 times the threshold), and the lightest load
of the specification is 23 times above it. A sense this wide has 10 to 20
times the drain capacitance, which 0.25 uA discharges in several hundred ns,
so 2.25 uA more is switched in by EN33B or EN18B while the path is disabled.
The threshold is then 50 uA, and once the pull has taken the gate to its rail
the sense reads off within about 50 ns. In the rail-change bench at ss_cold
G33OFF rose 40 ns after EN33 fell, and G18OFF 111 ns after EN18 fell, a time
that includes the travel of GATE18.

The new threshold needs GATE18 to go further towards its off level than the
old one, and the 8 uA pull took hundreds of ns for that. Two switches
(XMQ1, XMQ2) now pull GATE18 to VMAX18 while EN18 is low and the sense still
reads the array on, and open once it reads off. The 8 uA pull then takes the
gate on to VHIGH, so the off state does not depend on the selector. Because
the sense is referred to VMAX18, a VMAX18 that sagged below VIN18 would make
the sense read off and open the switches, so they cannot hold the array on.
The 1.8 V array's gate charge flows from VMAX18 back into the array's own
source, so this pull puts no spike into VIN18.

The wider senses add about 5 % to the gate capacitance of each array. In the
loop-gain bench at tt on the 3.3 V rail the operating point at 0.1 mA of code
8 now converges, and the phase margins at codes 0, 4 and 12 moved from 58.5,
56.1 and 59.2 degrees to 58.4, 56.0 and 59.1 degrees. The accuracy bench was
not run again.
