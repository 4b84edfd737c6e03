Polaris-ldo rail change at 1.2 V and 10 mA
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* dir 0: from the 1.8 V array to the 3.3 V array, RAIL_SEL falls at tpin
* dir 1: from the 3.3 V array to the 1.8 V array, RAIL_SEL rises at tpin
* VSEL stays at code 2 (1.2 V), below VIN18 - 0.1 V, so the 1.8 V path may take over at once.
.param dir=0
.param rail={dir > 0.5 ? 3.3 : 1.8} code=2 vset={1 + 0.1*code}
.param b_rs_end={dir > 0.5 ? 1 : 0} tpin=1.6m tstop=2.1m
.csparam tpin={tpin} tstop={tstop} vset={vset}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
let tend = tstop
tran 1u $&tend

* VOUT before the change, and its peak deviation from that level after it
let ta = tpin - 50u
let tb = tpin
meas tran vbefore avg v(out) from=$&ta to=$&tb
let dev = abs(v(out) - vbefore)
meas tran dev_peak max dev from=$&tb to=$&tend
let tc = tend - 50u
meas tran vafter avg v(out) from=$&tc to=$&tend
let dev_mv = 1e3*dev_peak
let before_err = 100*(vbefore - vset)/vset
let after_err = 100*(vafter - vset)/vset
echo "dev_peak_mv = $&dev_mv"
echo "vbefore_err_pct = $&before_err"
echo "vafter_err_pct = $&after_err"
.endc
.end
