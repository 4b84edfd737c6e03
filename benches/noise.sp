Polaris-ldo output noise
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* 1.2 V at 10 mA
.param code=2 vset={1 + 0.1*code}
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

* noise at 0.47 uF
alter COUT 0.47u
noise v(out) VS33 dec 20 10 100k 1
let vn = 1e6*onoise_total
set vn_low = "$&vn"
echo "vn_047_uvrms = $&vn"

* bias path densities at 0.47 uF
* The amplifier's bias lines with their filters and mirrors, the gate-level current sources, and
* the IBAMP mirror of the bandgap. Each device's own integrated total is not used, because for
* the kit's compiled models it does not add up to the onoise_total of the run.
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_bias.txt onoise_spectrum onoise_n.xdut.xea.xmb0.nsg13_hv_nmos onoise_n.xdut.xea.xmb1.nsg13_hv_nmos
+ onoise_n.xdut.xea.xmb2.nsg13_hv_pmos onoise_n.xdut.xea.xmb3.nsg13_hv_pmos
+ onoise_n.xdut.xea.xmb4.nsg13_hv_nmos onoise_n.xdut.xea.xmb5.nsg13_hv_pmos
+ onoise_n.xdut.xea.xmb6.nsg13_hv_nmos onoise_n.xdut.xea.xmb7.nsg13_hv_pmos
+ onoise_n.xdut.xea.xmb8.nsg13_hv_nmos onoise_n.xdut.xea.xmb7h.nsg13_hv_pmos
+ onoise_n.xdut.xea.xmb8h.nsg13_hv_nmos onoise_n.xdut.xea.xmr33s.nsg13_hv_nmos
+ onoise_n.xdut.xea.xmq18.nsg13_hv_pmos onoise_n.xdut.xea.xmf33s.nsg13_hv_pmos
+ onoise_n.xdut.xea.xmf18s.nsg13_hv_nmos onoise_n.xdut.xea.xsb1.nsg13_hv_nmos
+ onoise_n.xdut.xea.xsb2.nsg13_hv_nmos onoise_n.xdut.xea.xsb3.nsg13_hv_pmos
+ onoise_n.xdut.xea.xsb4.nsg13_hv_pmos onoise_n.xdut.xea.xrf1.nr1 onoise_n.xdut.xea.xrf2.nr1
+ onoise_n.xdut.xea.xrb1.nr1 onoise_r.xdut.xea.xcf1.r1 onoise_r.xdut.xea.xcf2.r1 onoise_r.xdut.xea.xcb1.r1
+ onoise_n.xdut.xbg.xpam.nsg13_hv_pmos onoise_n.xdut.xbg.xcam.nsg13_hv_pmos

* noise at 2.2 uF, and the higher of the two
alter COUT 2.2u
noise v(out) VS33 dec 20 10 100k 1
let vn = 1e6*onoise_total
echo "vn_220_uvrms = $&vn"
let vn_worst = max(vn, $vn_low)
echo "vn_uvrms = $&vn_worst"
.endc
.end
