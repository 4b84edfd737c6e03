Polaris-ldo regulation after power-up
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at the nominal trim word
.param code=2 trim=16 vset=1.2
VSENSE out sense 0

* 0.1 mA from power-up, 10 mA from 2.5 ms
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 2.5m 0 2.51m 9.9m)

.option method=gear reltol=1e-4
* the figures are plateau means, so a 5 us step cap will do
.control
set num_threads=1
save v(out)
tran 5u 3.5m
meas tran vlight avg v(out) from=2.3m to=2.5m
meas tran vheavy avg v(out) from=3.3m to=3.5m
let err = 100*abs(vheavy - 1.2)/1.2
let loadreg = 1000*(vlight - vheavy)
echo "vout = $&vheavy"
echo "err_pct = $&err"
echo "loadreg_mv = $&loadreg"
.endc
.end
