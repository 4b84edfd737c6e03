Polaris-ldo supply rejection from the active rail
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at 10 mA, ripple on the active rail
.param code=2 vset={1 + 0.1*code} ac33={1 - rail18} ac18={rail18}
VSENSE out sense 0
* electronic load: iload down to 0.1 V, falling to zero at 0 V so that the power-up cannot pull OUT
* below ground; its small-signal conductance is 4 uS at 1.0 V and 10 mA
BLOAD out 0 i={iload}*v(out)/sqrt(v(out)*v(out) + 4e-4)

.csparam vset={vset}
.control
set num_threads=1
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"

* rejection at 0.47 uF
alter COUT 0.47u
ac dec 20 10 10meg
let rej = -db(v(out))
meas ac low10k find rej at=10k
meas ac low1m find rej at=1meg
meas ac psrr100_db find rej at=100
echo "psrr10k_047_db = $&low10k"
echo "psrr1m_047_db = $&low1m"
set first10k = "$&low10k"
set first1m = "$&low1m"

* rejection at 2.2 uF, and the lower of the two
alter COUT 2.2u
ac dec 20 10 10meg
let rej = -db(v(out))
meas ac high10k find rej at=10k
meas ac high1m find rej at=1meg
echo "psrr10k_220_db = $&high10k"
echo "psrr1m_220_db = $&high1m"
let worst10k = ($first10k + high10k - abs($first10k - high10k))/2
let worst1m = ($first1m + high1m - abs($first1m - high1m))/2
echo "psrr10k_db = $&worst10k"
echo "psrr1m_db = $&worst1m"
.endc
.end
