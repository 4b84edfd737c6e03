Relaxation oscillation with VSEL above the 1.8 V rail's range
==============================================================

Seen in event 0 of the reverse-current bench: 2.5 V and 10 mA on the 3.3 V
array into 1 uF, then RAIL_SEL rises with VSEL still at 2.5 V. The run took
12.5 minutes at tt, against 3.8 minutes for event 1. A saved waveform of that
run showed the cause. RAIL_SEL cut the 3.3 V path, the comparator held the
1.8 V path off, and the load took OUT down from 2.5 V. At 111 us OUT passed the
comparator's release level (1.667 V with VIN18 at 1.8 V), the 1.8 V path was
enabled, and the amplifier, still asked for 2.5 V and wound up, drove GATE18
to 0 V. The array pulled OUT up with some 40 mA until the comparator cut the
path again at about 1.71 V. OUT then fell again, and the cycle repeated every
8.1 us with 45 mV of ripple, each edge a switching event for ngspice (37 300
time steps in 150 us). The peak current into VIN18 stayed low (1.4 uA), but
the regulator never settled.

Cause. With RAIL_SEL at 1 and OUT above the comparator's level, nothing drove
OUT. The comparator's hysteresis only set the amplitude of the cycle.

Fix. The 3.3 V path keeps OUT while the comparator holds the 1.8 V path off.
Its enable is now EN33B = NAND(BOK, G18OFF, RSELB + OLB), so with RAIL_SEL at
1 the 3.3 V follower stays enabled as long as OUT reads above VIN18 - 0.1 V.
Once OUT falls below the comparator's release level (VSEL stepped down) the
3.3 V path is cut, and the 1.8 V path takes over through the same
break-before-make as a rail change. The 1.8 V path still stays off while OUT
is above VIN18 - 0.1 V, without waiting for bias-ok, and the comparator still
cuts it at once when VIN18 collapses under it. With this fix event 0 puts no
current into VIN18 at tt, ss_cold or ff_hot (the rail only supplies the
comparator's divider), and OUT stays at 2.5 V. In a debug copy of the bench
that also stepped VSEL to 1.6 V 20 us after the rail change, OUT fell on the
3.3 V array, and the 1.8 V path took over at 131 us as OUT crossed 1.668 V.
Note that with RAIL_SEL at 1 and VSEL above the 1.8 V rail's range the
regulator therefore draws its load from VIN33.

Tried and taken out. A linear clamp on GATE18 that held OUT near
0.92 VIN18 on the 1.8 V array (an NMOS pair on OUT and a tap of the VIN18
divider driving a follower that set a floor under GATE18) settled event 0
without oscillation, at VIN18 - 0.18 V and 7.8 uA peak into VIN18 at tt.
Drained from VHIGH, it lifted GATE18 at 5 V/us when VIN18 collapsed under the
active array (event 1), and the gate charge flowed into VIN18 (137 uA). Drained
from VMAX18 it still turned the array off before the comparator's cut, and
the cut then put 80 uA into VIN18 for some 10 ns. That peak is the replica node
q18 of the amplifier's 1.8 V path, parked on VIN18 by XSX18 as the path is
disabled. While the array still conducts at the cut, as without the clamp,
its current hides that charge.

Still open, in error_amp. Whenever the 1.8 V path is enabled while its array
carries no current, the replica returns its bias current into VIN18. In the
debug run above, after the hand-over at 131 us, OUT stood above the new 1.6 V
setting, the array was off, and VIN18 took 9 uA for 17 us with a 39 uA peak
at the enable. The control logic avoids this order (it steps VSEL down before
it changes RAIL_SEL), and no row covers it yet.
