Polaris-ldo dropout at 250 mV headroom
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* top code, 10 mA, active rail from its corner value down to 250 mV above the code
.param code={rail < 2.5 ? 3 : 15} vset={1 + 0.1*code}
.param vfrom={rail < 2.5 ? vin18 : vdd} vto={vset + 0.25}
.csparam vset={vset} vfrom={vfrom} vto={vto} rail18={rail18}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

.control
set num_threads=1
op
let vout = v(out)
let vout_err = 100*abs(vout - vset)/vset
echo "vout = $&vout"
echo "vout_err_pct = $&vout_err"
set nominal = "$&vout"

* lower the active rail in 10 mV steps, following the solution down
let vstep = (vto - vfrom)/ceil(abs(vto - vfrom)/0.01)
if rail18 > 0.5
  dc VS18 $&vfrom $&vto $&vstep
else
  dc VS33 $&vfrom $&vto $&vstep
end
let last = length(v(out)) - 1
let vdrop = v(out)[last]
let err = 100*abs(vdrop - $nominal)/$nominal
echo "vdrop = $&vdrop"
echo "err_pct = $&err"
.endc
.end
