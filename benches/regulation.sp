Polaris-ldo regulation
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at the nominal trim word
.param code=2 trim=16 vset=1.2
VSENSE out sense 0

* 0.1 mA at the operating point, 10 mA from 20 us
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 20u 0 20.1u 9.9m)

* the figures are plateau means, so a 5 us step cap will do
.csparam vset={vset}
.control
set num_threads=1
save v(out)
tran 1u 1.2m 0 5u
meas tran vlight avg v(out) from=5u to=20u
meas tran vheavy avg v(out) from=1.1m to=1.2m
let err = 100*abs(vheavy - vset)/vset
let loadreg = 1000*(vlight - vheavy)
echo "vout = $&vheavy"
echo "err_pct = $&err"
echo "loadreg_mv = $&loadreg"
.endc
.end
