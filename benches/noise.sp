Polaris-ldo output noise
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at 10 mA
.param code=2
VSENSE out sense 0
ILOAD out 0 dc {iload}

.control
set num_threads=1
op
let vout = v(out)
echo "vout = $&vout"
noise v(out) VS33 dec 20 10 100k
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
print all > noise_contributions.txt
.endc
.end
