Second DC state of the rail driver
==================================

Seen in the whole regulator and in the rail-change block bench. With the 3.3 V
array selected, a DC state existed with OUT held near VIN18 - 0.1 V, the
comparator and the VMAX18 selector at mid-rail, VMAX18 and GATE18 near 1.23 V,
and the deselected 1.8 V array carrying several mA from VIN18 with EN18 low.
At tt the rail-change bench started from this state: OUT sat at 1.653 V where
the 3.3 V array should have held it at 2.5 V.

Cause. GATE18 was pulled off to VMAX18 through a mirror whose 1 uA reference
was also drawn from VMAX18. With the comparator at its threshold both selector
switches were half on, so that load let VMAX18 sag to one junction drop below
VIN18. The off gate followed VMAX18, the array conducted, and the array current
held OUT at the comparator threshold, which closed the loop.

Fix. GATE18 is now pulled off to VHIGH, the higher of VIN33 and VMAX18, which a
bias-free pair of PMOS devices forms inside rail_driver. While VIN33 is present
the off level is VIN33, above VIN18 and OUT whatever the selector does. The pull
is 8 uA from a 1 uA reference of its own fed by IBDRV, and a long keeper holds
the gate before the bias is up. Nothing loads VMAX18 from a mirror reference any
more. A first version mirrored the pull from the comparator's bias line NP. At
ss_cold the pull's turn-on edge kicked NP, and EN18 chattered for 6 ns as OUT
crossed the threshold at VIN18 1.98 V, which the threshold bench read as an
on-margin of 81 mV in place of 108 mV.

At tt the rail-change bench now starts from OUT at 2.500 V, EN18 rises 101 us
after RAIL_SEL once OUT has fallen below VIN18 - 0.1 V, and the peak current
into VIN18 is 4.8 uA. Its level search, a sweep up from 1.2 V, also landed in a
state of the fixture with OUT above 3 V, so it now sweeps down from the off
state as well. The rail-loss bench found its 1.8 V stand-in level by
sweeping up from 0.2 V, where the stand-in holds OUT at the comparator
threshold. Before the fix it picked 0.45 V, OUT sat at 1.655 V, and EN18 fell
before VIN18 moved. The sweep now runs down from the off state. The bench then
starts from OUT at 1.300 V, EN18 falls with VIN18 at 1.352 V, and the peak
current into VIN18 is 1.4 uA.

Every node of the fb_string switch tree also got a DC path. With valid selects
each tree node reaches a tap, but with VIN33 absent all switches are off and the
nodes float. A resistor of 11 to 55 MOhm from each tree node to a tap of its own
branch keeps it defined. The bleed through a selected path moves its tap, so
the value grows with the span of the branch and the upper nodes go to a tap
near its middle. With 5.5 MOhm everywhere the worst ratio error had risen to
0.088 %. The worst ratio error over the codes is now 0.0296 % at tt and ss_cold
and 0.0297 % at ff_hot, against 0.0296 % before.
