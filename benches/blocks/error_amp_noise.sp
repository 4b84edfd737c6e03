Error amplifier output noise
.param rail=1.8 vout=1.2 iload=10m cout=1u esr=10m
.param acvin33=0 acvin18=0 acprobe=0 acinj=0
.include benches/blocks/error_amp_fixture.inc
* Electronic load, falling to zero at 0 V so the operating point cannot pull OUT below ground
Bload out 0 i={iload}*v(out)/sqrt(v(out)*v(out) + 4e-4)
.option method=gear reltol=1e-4

.control
set num_threads=1
echo "error_amp_noise: operating point"
op
let noise_gain = v(out)/v(vref)
set ngain = $&noise_gain
echo "noise_gain = $ngain"
echo "error_amp_noise: 10 Hz to 100 kHz"
alter vnin acmag=1
noise v(out) vnin dec 20 10 100k 1
setplot noise2
let total = onoise_total*1e6
echo "vn_uvrms = $&total"

* Sum the amplifier's devices and its bias path
* Reload the integrated plot, because its dotted names do not parse while the circuit is live.
write error_amp_noise.raw
load error_amp_noise.raw
let amp2 = 0
let bias2 = 0
let amp2 = amp2 + onoise_total_n.xamp.xmb0.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb0.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsb1.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xsb1.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsb2.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xsb2.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb1.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb1.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb2.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb2.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsb3.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xsb3.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsb4.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xsb4.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb3.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb3.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb4.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb4.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb5.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb5.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb6.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb6.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmt.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xm1.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xm2.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmsa.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmsb.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmi.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmcb.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmc33.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmc18.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmpd.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmp33.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmp18.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmyt.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmy1.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmy2.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmy3.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmy4.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb7.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb7.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb8.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb8.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb7h.nsg13_hv_pmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb7h.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsh.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xsh.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmb8h.nsg13_hv_nmos^2
let bias2 = bias2 + onoise_total_n.xamp.xmb8h.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsy.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsc33a.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsc33b.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsm33a.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsm33b.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsr33a.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsr33b.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsf33a.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsf33b.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsx33.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmr33.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmr33s.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xss3.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xss2.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmf33.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmf33s.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsc18a.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsc18b.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsm18a.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsm18b.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsq18a.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsq18b.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xss18.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xsx18.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmq18.nsg13_hv_pmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmr18.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmf18.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xmf18s.nsg13_hv_nmos^2
let amp2 = amp2 + onoise_total_n.xamp.xrf1.nr1^2
let bias2 = bias2 + onoise_total_n.xamp.xrf1.nr1^2
let amp2 = amp2 + onoise_total_n.xamp.xrf2.nr1^2
let bias2 = bias2 + onoise_total_n.xamp.xrf2.nr1^2
let amp2 = amp2 + onoise_total_n.xamp.xrb1.nr1^2
let bias2 = bias2 + onoise_total_n.xamp.xrb1.nr1^2
let amp2 = amp2 + onoise_total_n.xamp.xr33c.nr1^2
let amp2 = amp2 + onoise_total_n.xamp.xr33b.nr1^2
let amp2 = amp2 + onoise_total_n.xamp.xr33a.nr1^2
let amp2 = amp2 + onoise_total_n.xamp.xr18.nr1^2
* Report the device totals as ngspice integrates them, referred to the VREF pin
let amp = sqrt(amp2)*1e6
let bias = sqrt(bias2)*1e6
let string = sqrt(onoise_total_n.xrtop.nr1^2 + onoise_total_n.xrbot.nr1^2)*1e6
echo "amp_in_uvrms = $&amp"
echo "bias_in_uvrms = $&bias"
echo "divider_in_uvrms = $&string"
.endc
.end
