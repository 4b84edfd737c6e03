Integrator released from 0 V at power-up
========================================

Seen in the regulation bench at tt on the 3.3 V rail. VOUT at 0.1 mA sat 17 mV
low 2.4 ms after the rail ramp and crept up by about 0.2 V/ms of integrator
swing, so the load regulation read -17 mV.

Cause. While both gate paths are off, the integrator output is held at a copy
of its working level fed with 1 uA. The amplifier bias only comes up with the
bandgap, a few microseconds before bias-ok rises, so the 60 pF integrator
capacitor was still at 0 V at release. The integrator device then stays off
and the slow path needs milliseconds to reach its working range.

Fix. During the hold ten more copies of the level device and its source
charge the capacitor (error_amp, XMB7H and XMB8H with their switches), and
the rise of bias-ok is delayed to about 40 us (startup, XCDL at 4.7 pF) so
that the filtered bias and the held level have settled at release. The
regulation bench at tt then reads 1.2019 V at both loads on both rails.
