Bias lines moved by the path enables
====================================

Seen in benches/loadstep_power_up.sp, which ramps every supply and pin from
0 V in 10 us and steps the load from 0.1 to 10 mA at 1 ms and at 2 ms in the
same transient. On the earlier error_amp, single-corner `signoff sim` runs of
that deck at ff_hot with 5 mOhm gave 37.6 and 32.9 mV at 2.5 V on the 3.3 V
rail, against the 30 mV limit of the specification's load-step row and 27.3 mV
from the operating point. The load-step bench had not shown it, because its
operating point is a DC solution, which puts every filter capacitor at its
final level.

Cause. The amplifier's NMOS bias line nb (XRF1, XCF1) and PMOS line pb (XRF2,
XCF2) are filtered near 52 Hz at tt and are bypassed to IBAMP and pb0 while
both paths are off. When a path was enabled, the bypass opened, and on the same
edge its enable switches joined the gate of the replica sink XMR33S (held at
VSS while off), of the follower source XMF33S or of the 1.8 V replica source
XMQ18 (held at VIN33) to nb or pb. Saved node voltages at ff_hot showed nb
falling by 18 mV and pb rising by 35 mV at the power-up's enable, by 20 and
37 mV at the enable after EN was held low for 50 us, and by up to 15 and 18 mV
at a rail change. The filters then took milliseconds to bring them back, and
until then the input pair's tail and the fold sinks ran below their set
currents, so the fast path lost gm.

Attempts, each a single-corner run at ff_hot with nb and pb saved:

1. Drain-side enable switches on all three devices, gates always on the lines.
   nb still rose by 5.6 mV at the power-up's enable, from the channel charge
   that XMR33S gave up as it left triode.
2. XMR33S never switched. nb rose by 1.7 mV at the power-up's enable, and pb
   by 2.4 mV when bias-ok rose after EN was cycled. That came from XMB7H, the
   integrator's reset boost, whose drain switch opens as bias-ok rises and
   whose 200 x 2 um channel then takes charge from pb.
3. XMB7H's gate on pb0. The step landed on pb0, but the bypass was still
   closed for the 0.25 us until EN33 rose, and pb kept 1.6 mV of it.
4. XMB7H at 50 x 0.5 um, the same W/L on its gate on pb, so that its channel
   charge is some 16 times smaller.

Fix. The replica sink XMR33S runs whether the 3.3 V path is enabled or not.
The follower source XMF33S and the 1.8 V replica source XMQ18 keep their gates
on pb and are enabled by switches on their drain side (XSF33, XSQ18). XMB7H is
50 x 0.5 um. With these, at ff_hot, pb stays within 0.6 mV of pb0 at every
enable, and nb within 0.3 mV of IBAMP after EN is cycled and 0.4 mV at a rail
change (the rail-change runs were made before XMB7H changed, which acts only
at bias-ok). At the power-up's enable nb still rises by 1.9 mV on either
rail, as the fold node folda comes up from 0.09 V and the fold sink XMSA
leaves triode. At ff_hot at 2.5 V the undershoot is then 27.3 mV at 1 ms and
27.1 mV at 2 ms.

Cost. XMR33S draws its 10 uA from VIN33 while the 3.3 V path is off, so the
quiescent current on the 1.8 V rail at tt rose from 104.2 to 114.4 uA (iq
bench, single run). XSF33 drops 18 mV and XSQ18 14 mV at tt.

In the CI run of 3f6604f the row load_step_after_power_up met the limit in
all 24 runs, worst 27.3 mV at ff_hot at 2.5 V, against 27.1 mV from the
operating point. In the same run three start-up runs stopped before bias-ok
rose and one accuracy sample started gmin stepping. Both had given their
figures on the earlier error_amp, and they are recorded in the notes on the
npn stops and on the accuracy state run.

Still open. The enable after EN and after a rail change was checked by hand
runs of copies of the rail-change deck with nb and pb saved, at ff_hot only.
No row steps the load after such an enable.
