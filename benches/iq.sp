Polaris-ldo quiescent current
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* no load after power-up
.param code=2 vset={1 + 0.1*code}
.csparam vset={vset}
VSENSE out sense 0

.control
set num_threads=1
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"
let iq = -1e6*(i(VS33) + i(VS18) + i(VSD))
let iq33 = -1e6*i(VS33)
let iq18 = -1e6*i(VS18)
let iqdd = -1e6*i(VSD)
echo "iq_ua = $&iq"
echo "iq33_ua = $&iq33"
echo "iq18_ua = $&iq18"
echo "iqdvdd_ua = $&iqdd"
.endc
.end
