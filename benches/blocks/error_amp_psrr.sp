Error amplifier supply rejection
.param rail=1.8 vout=1.2 iload=10m cout=1u esr=10m
.param acvin33=1 acvin18=0 acprobe=0 acinj=0
.include benches/blocks/error_amp_fixture.inc
* Electronic load, falling to zero at 0 V so the operating point cannot pull OUT below ground
Bload out 0 i={iload}*v(out)/sqrt(v(out)*v(out) + 4e-4)
.option method=gear reltol=1e-4
.save v(out) v(gate33) v(gate18) v(vin33) v(vin18) v(bok) v(vref)

.control
set num_threads=1
echo "error_amp_psrr: operating point"
op
echo "vout = $&v(out)"
echo "bias_ok_v = $&v(bok)"
echo "vref = $&v(vref)"

echo "error_amp_psrr: ripple on VIN33"
ac dec 20 10 10meg
let r33 = -db(v(out))
let g33 = db(v(gate33))
meas ac vin33_rej_10k_db find r33 at=10k
meas ac vin33_rej_1m_db find r33 at=1meg
meas ac gate33_follow_10k_db find g33 at=10k
echo "error_amp_psrr: ripple on VIN18"
alter vvin33 acmag=0
alter vvin18 acmag=1
ac dec 20 10 10meg
let r18 = -db(v(out))
let g18 = db(v(gate18))
meas ac vin18_rej_10k_db find r18 at=10k
meas ac vin18_rej_1m_db find r18 at=1meg
meas ac gate18_follow_10k_db find g18 at=10k
.endc
.end
