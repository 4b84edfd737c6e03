Polaris-ldo load step after power-up
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V or the top code of the rail, into 1 uF
* The supplies, DVDD and the pins ramp up from zero in 10 us, and the load steps follow in the same
* run, while the amplifier's bias-line filters still hold whatever the power-up left on them.
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 2}
.param vset={1 + 0.1*code} cout=1u powered=0 tramp=10u tdvdd=10u
.csparam vset={vset}
VSENSE out sense 0

* 0.1 to 10 mA with 100 ns edges at 1 ms and at 2 ms, released 40 us after the first
* At ss_cold the soft-start is still running at 1 ms.
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 1m 0 1.0001m 9.9m 1.04m 9.9m 1.0401m 0 2m 0 2.0001m 9.9m)

* Time points every 40 ns for 10 us from each edge
* The corners of these sources are breakpoints, so they cap the step at 40 ns where the undershoot
* forms, and the power-up between keeps its own 1 us cap.
VMARK1 mark1 0 pulse(0 1 0.9999m 40n 40n 40n 160n 63)
RMARK1 mark1 0 1meg
VMARK2 mark2 0 pulse(0 1 1.9999m 40n 40n 40n 160n 63)
RMARK2 mark2 0 1meg

* First-order gear and the start-up deck's tolerances let the power-up's switching events through.
* At ff_hot the undershoot moved by 0.02 mV from this step to 20 ns in the windows, and read 0.45 mV
* low with a 1 us cap and no windows.
.option method=gear maxord=1 reltol=1e-3 abstol=1e-12 chgtol=1e-15
.control
set num_threads=1
save v(out)
tran 20n 2.035m 0 1u

* VOUT before each step and its lowest level after it
meas tran vbefore1 avg v(out) from=0.995m to=1m
meas tran vmin1 min v(out) from=1m to=1.03m
meas tran vbefore2 avg v(out) from=1.995m to=2m
meas tran vmin2 min v(out) from=2m to=2.035m

* error before the step at 2 ms, by when the part has started at every corner
let vout_err = 100*abs(vbefore2 - vset)/vset
echo "vout_err_pct = $&vout_err"

* undershoot of each step
let under1 = 1000*(vbefore1 - vmin1)
let under2 = 1000*(vbefore2 - vmin2)
echo "undershoot_1ms_mv = $&under1"
echo "undershoot_2ms_mv = $&under2"
echo "undershoot_mv = $&under1"
echo "undershoot_mv = $&under2"
.endc
.end
