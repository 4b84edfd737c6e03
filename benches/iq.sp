Polaris-ldo quiescent current
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* no load after power-up
.param code=2
VSENSE out sense 0

.option method=gear reltol=1e-4
* the figures are plateau means, so a 5 us step cap will do
.control
set num_threads=1
save i(VS33) i(VS18) i(VSD) v(out)
tran 5u 3m
meas tran i33 avg i(VS33) from=2.8m to=3m
meas tran i18 avg i(VS18) from=2.8m to=3m
meas tran idd avg i(VSD) from=2.8m to=3m
meas tran vout avg v(out) from=2.8m to=3m
let iq = -1e6*(i33 + i18 + idd)
let iq33 = -1e6*i33
let iq18 = -1e6*i18
let iqdd = -1e6*idd
echo "iq_ua = $&iq"
echo "iq33_ua = $&iq33"
echo "iq18_ua = $&iq18"
echo "iqdvdd_ua = $&iqdd"
.endc
.end
