Polaris-ldo quiescent current
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* no load, 1.2 V
.param code=2
VSENSE out sense 0

* Average the supply currents over a short transient from the operating point, so that a
* latch left between states would show as a drift.
.control
set num_threads=1
save i(VS33) i(VS18) i(VSD) v(out)
tran 1u 100u 0 5u
meas tran i33 avg i(VS33) from=50u to=100u
meas tran i18 avg i(VS18) from=50u to=100u
meas tran idd avg i(VSD) from=50u to=100u
meas tran vout avg v(out) from=50u to=100u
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
