Polaris-ldo load step
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V, or the top code of the rail, into 1 uF
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 2}
.param vset={1 + 0.1*code} cout=1u
VSENSE out sense 0

* 0.1 mA at the operating point, 10 mA from 20 us, 100 ns edge
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 20u 0 20.1u 9.9m)

.control
set num_threads=1
save v(out)
tran 0.1u 150u 0 1u
meas tran vbefore avg v(out) from=10u to=20u
meas tran vmin min v(out) from=20u to=150u
meas tran vafter avg v(out) from=130u to=150u
let under = 1000*(vbefore - vmin)
let settled = 1000*(vbefore - vafter)
echo "undershoot_mv = $&under"
echo "drop_mv = $&settled"
.endc
.end
