Polaris-ldo dropout at 250 mV headroom
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top code, 10 mA, active rail at its corner value (state 1) and 250 mV above the code (state 2)
* The power-up lowers the active rail at tcarry, in 10 us, and writes state 2 from there. A dc
* sweep from state 1 down to the headroom lost its first point at ss_cold on the 3.3 V rail.
.param state=1 tcarry=1
.param code={rail < 2.5 ? 3 : 15} vset={1 + 0.1*code}
.param vfrom={rail < 2.5 ? vin18 : vdd} vto={vset + 0.25}
.param tstep={tcarry} v33end={rail < 2.5 ? vdd : vto} v18end={rail < 2.5 ? vto : vin18}
.csparam vset={vset} vto={vto} rail18={rail18} state={state}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

.control
set num_threads=1

* state 1 regulates at the corner's rail, state 2 at the headroom
if state > 1.5
  if rail18 > 0.5
    alter VS18 dc = vto
  else
    alter VS33 dc = vto
  end
  op
  let vdrop = v(out)
  echo "vdrop = $&vdrop"
else
  op
  let vout = v(out)
  let vout_err = 100*abs(vout - vset)/vset
  echo "vout = $&vout"
  echo "vout_err_pct = $&vout_err"
end
.endc
.end
