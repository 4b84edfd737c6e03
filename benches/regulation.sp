Polaris-ldo regulation after power-up
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at the nominal trim word, 10 mA from the electronic load
.param code=2 trim=16 vset=1.2
.csparam vset={vset}
VSENSE out sense 0
VLOAD loadset 0 dc 10m
BLOAD out 0 i=v(loadset)*v(out)/sqrt(v(out)*v(out) + 4e-4)

.control
set num_threads=1
op
let vheavy = v(out)
let err = 100*abs(vheavy - vset)/vset
echo "vout = $&vheavy"
echo "vout_err_pct = $&err"
echo "err_pct = $&err"

* load regulation, following the solution down to 0.1 mA
dc VLOAD 10m 0.1m -0.1m
let last = length(v(out)) - 1
let loadreg = 1000*(v(out)[last] - vheavy)
echo "loadreg_mv = $&loadreg"
.endc
.end
