Error amplifier loop gain
.param rail=1.8 vout=1.2 iload=10m cout=1u esr=10m
.param acvin33=0 acvin18=0 acprobe=0 acinj=0
.include benches/blocks/error_amp_fixture.inc
* Electronic load, falling to zero at 0 V so the operating point cannot pull OUT below ground
Bload out 0 i={iload}*v(out)/sqrt(v(out)*v(out) + 4e-4)
.option method=gear reltol=1e-4
.save all

.control
set num_threads=1
echo "error_amp_loop: operating point"
op
print v(out) v(fb) v(gate33) v(gate18) v(xamp.y) v(xamp.folda) v(xamp.foldb) v(xamp.x33) v(xamp.x18) v(xamp.p33) v(xamp.q18) v(xamp.tail)
let iamp33 = -i(vvin33)
let q18_headroom = v(vin33) - v(xamp.q18)
echo "vout = $&v(out)"
echo "bias_ok_v = $&v(bok)"
echo "vref = $&v(vref)"
echo "ivin33 = $&iamp33"
echo "q18_headroom_v = $&q18_headroom"

echo "error_amp_loop: Tian probe, voltage injection"
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 1 100meg
echo "error_amp_loop: Tian probe, current injection"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg

let d = 2*(ac1.i(vprobe)*ac2.v(out) - ac1.v(out)*ac2.i(vprobe)) + ac1.v(out) + ac2.i(vprobe)
let t = -1/(1-1/d)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f_cross when tdb=0 fall=1
meas ac pm_raw find tph when tdb=0 fall=1
meas ac ph_low find tph at=1
let pm = pm_raw + 180
echo "crossover_hz = $&f_cross"
echo "phase_margin_deg = $&pm"
meas ac loop_gain_1hz_db find tdb at=1

* Amplifier gain from FB to the active gate
let adb = db((ac1.v(gate33)+ac1.v(gate18))/ac1.v(fb))
meas ac amp_gain_1hz_db find adb at=1
meas ac amp_gain_10k_db find adb at=10k
meas ac amp_gain_100k_db find adb at=100k
let aph = 180/pi*cph((ac1.v(gate33)+ac1.v(gate18))/ac1.v(fb))
meas ac amp_phase_1hz find aph at=1
meas ac amp_phase_100k find aph at=100k

* Find the amplifier output pole where its phase lags 45 degrees past the flat band
* A -3 dB point misreads at the upper codes, where the bypass of the added gain-resistor segments
* lowers the gain by up to 7 dB above 45 kHz.
let hxc = (ac1.v(xamp.x33)+ac1.v(xamp.x18))/ac1.v(fb)
let phx = 180/pi*cph(hxc)
meas ac phx_ref find phx at=10k
let phx_rel = phx - phx_ref
meas ac x_pole_hz when phx_rel=-45 fall=1 from=10k

* Find the gate and FB poles at their -3 dB points
let hg = abs((ac1.v(gate33)+ac1.v(gate18))/(ac1.v(xamp.x33)+ac1.v(xamp.x18)))
let hf = abs(ac1.v(fb)/ac1.v(sense))
meas ac hg_ref find hg at=10k
meas ac hf_ref find hf at=10k
let hg_rel = hg/hg_ref
let hf_rel = hf/hf_ref
meas ac gate_pole_hz when hg_rel=0.7071 fall=1
meas ac fb_pole_hz when hf_rel=0.7071 fall=1
let x_ratio = x_pole_hz/f_cross
let gate_ratio = gate_pole_hz/f_cross
let fb_ratio = fb_pole_hz/f_cross
echo "x_pole_over_crossover = $&x_ratio"
echo "gate_pole_over_crossover = $&gate_ratio"
echo "fb_pole_over_crossover = $&fb_ratio"
.endc
.end
