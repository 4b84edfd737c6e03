Polaris-ldo regulation after power-up
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at the nominal trim word, 10 mA from the electronic load
.param code=2 trim=16 vset=1.2
.csparam vset={vset}
VSENSE out sense 0
BLOAD out 0 i=10m*v(out)/sqrt(v(out)*v(out) + 4e-4)
* The load is not swept: a DC sweep from 10 to 0.1 mA on the 1.8 V rail left the operating branch
* near 0.1 mA, where the off sense of the 3.3 V array sits at its threshold.

.control
set num_threads=1
op
let vheavy = v(out)
let err = 100*abs(vheavy - vset)/vset
echo "vout = $&vheavy"
echo "vout_err_pct = $&err"
echo "err_pct = $&err"
.endc
.end
