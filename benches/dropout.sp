Polaris-ldo dropout at 250 mV headroom
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top code, 10 mA, active rail down to 250 mV above it at 2.5 ms
.param code={rail < 2.5 ? 3 : 15} vset={1 + 0.1*code}
.param tstep=2.5m v33end={rail < 2.5 ? vdd : vset + 0.25} v18end={rail < 2.5 ? vset + 0.25 : vin18}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

.option method=gear reltol=1e-4
* the figures are plateau means, so a 5 us step cap will do
.control
set num_threads=1
save v(out) v(vin33) v(vin18)
tran 5u 3.5m
meas tran vnominal avg v(out) from=2.3m to=2.5m
meas tran vdrop avg v(out) from=3.3m to=3.5m
meas tran vrail33 avg v(vin33) from=3.3m to=3.5m
meas tran vrail18 avg v(vin18) from=3.3m to=3.5m
let err = 100*abs(vdrop - vnominal)/vnominal
echo "err_pct = $&err"
.endc
.end
