Polaris-ldo load step
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V, or the top code of the rail, into 1 uF
.param code={top > 0.5 ? (rail < 2.5 ? 3 : 15) : 2}
.param vset={1 + 0.1*code} cout=1u
.csparam vset={vset}
VSENSE out sense 0

* 0.1 to 10 mA with 100 ns edges at 10 us
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 {tevent} 0 {tevent + 100n} 9.9m)

* First-order gear with a 20 ns cap resolves the 100 ns edge and the loop's response to it, and
* damps the switching of the rail driver that stopped second-order runs.
.option method=gear maxord=1
.control
set num_threads=1
save v(out)
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"

* undershoot at each ESR, from the operating point
foreach esr 0.005 0.1
  alter RESR = $esr
  tran 10n 60u 0 20n
  meas tran vbefore avg v(out) from=5u to=10u
  meas tran vmin min v(out) from=10u to=60u
  meas tran vafter avg v(out) from=55u to=60u
  let under = 1000*(vbefore - vmin)
  let settled = 1000*(vbefore - vafter)
  echo "undershoot_mv = $&under"
  echo "drop_mv = $&settled"
end
.endc
.end
