Polaris-ldo load step
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V, or the top code of the rail, into 1 uF
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 2}
.param vset={1 + 0.1*code} cout=1u
VSENSE out sense 0

* 0.1 to 10 mA with 100 ns edges
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 2.5m 0 2.5001m 9.9m 2.7m 9.9m 2.7001m 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
tran 0.1u 2.9m 2.3m 1u
meas tran vbefore avg v(out) from=2.4m to=2.5m
meas tran vmin min v(out) from=2.5m to=2.7m
meas tran vafter avg v(out) from=2.65m to=2.7m
meas tran vmax max v(out) from=2.7m to=2.9m
let under = 1000*(vbefore - vmin)
let over = 1000*(vmax - vafter)
let settled = 1000*(vbefore - vafter)
echo "undershoot_mv = $&under"
echo "overshoot_mv = $&over"
echo "drop_mv = $&settled"
.endc
.end
