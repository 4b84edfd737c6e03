Polaris-ldo load step
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V in state 1 and the top code of the rail in state 2, into 1 uF
* The power-up moves VSEL to the top code at tcarry, so that both codes come from one power-up.
.param state=1 tcarry=1
.param topcode={rail < 2.5 ? 3 : 15} code={state > 1.5 ? topcode : 2} code_end={topcode} tcode={tcarry}
.param vset={1 + 0.1*code} cout=1u
.csparam vset={vset} state={state}
VSENSE out sense 0

* 0.1 to 10 mA with 100 ns edges at 10 us
RLIGHT out 0 {vset/0.1m}
ILOAD out 0 dc 0 pwl(0 0 {tevent} 0 {tevent + 100n} 9.9m)

* First-order gear with a 20 ns cap resolves the 100 ns edge and the loop's response to it, and
* damps the switching of the rail driver that stopped second-order runs. VOUT is lowest some 5 us
* after the edge and then recovers slowly through the integrator, so the run ends 30 us after it.
.option method=gear maxord=1
.control
set num_threads=1
save v(out)

* name the figures of the top code apart
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
if state > 1.5
  echo "vout_top = $&vout"
  echo "vout_top_err_pct = $&vout_err"
else
  echo "vout = $&vout"
  echo "vout_err_pct = $&vout_err"
end

* undershoot at each ESR, from the operating point
foreach esr 0.005 0.1
  alter RESR = $esr
  tran 10n 40u 0 20n
  meas tran vbefore avg v(out) from=5u to=10u
  meas tran vmin min v(out) from=10u to=40u
  meas tran vafter avg v(out) from=35u to=40u
  let under = 1000*(vbefore - vmin)
  let settled = 1000*(vbefore - vafter)
  if state > 1.5
    echo "undershoot_top_mv = $&under"
    echo "drop_top_mv = $&settled"
  else
    echo "undershoot_mv = $&under"
    echo "drop_mv = $&settled"
  end
end
.endc
.end
