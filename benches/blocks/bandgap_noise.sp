Bandgap VREF noise and resistor noise check

* Supply
VIN vin 0 {vdd} ac 0
VH hold 0 0

* Trim code 16 from the logic through 1 kOhm, shifted as in the top cell
VLOG dvdd 0 {dvdd}
VT0 trim0_d 0 0
VT1 trim1_d 0 0
VT2 trim2_d 0 0
VT3 trim3_d 0 0
VT4 trim4_d 0 {dvdd}
RT0 trim0_d trim0 1k
RT1 trim1_d trim1 1k
RT2 trim2_d trim2 1k
RT3 trim3_d trim3 1k
RT4 trim4_d trim4 1k
XLT0 trim0 t0 t0b dvdd vin 0 lvlshift
XLT1 trim1 t1 t1b dvdd vin 0 lvlshift
XLT2 trim2 t2 t2b dvdd vin 0 lvlshift
XLT3 trim3 t3 t3b dvdd vin 0 lvlshift
XLT4 trim4 t4 t4b dvdd vin 0 lvlshift
CW_T0 t0 0 50f
CW_T0B t0b 0 50f
CW_T1 t1 0 50f
CW_T1B t1b 0 50f
CW_T2 t2 0 50f
CW_T2B t2b 0 50f
CW_T3 t3 0 50f
CW_T3B t3b 0 50f
CW_T4 t4 0 50f
CW_T4B t4b 0 50f

XBG vin 0 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b hold kick vbg vref ibamp ibdrv ibsu bandgap

* Receiving diodes
XLA ibamp ibamp 0 0 sg13_hv_nmos w=10u l=2u
XLD ibdrv ibdrv 0 0 sg13_hv_nmos w=2u l=2u
XLS ibsu ibsu 0 0 sg13_hv_nmos w=2u l=2u
XLK kick 0 0 0 sg13_hv_nmos w=1u l=1u

* Lone resistors for the 4kTR check, fed 1 nA so the op gives R
IRP 0 rp dc 1n ac 1
XRP rp 0 0 rppd w=1u l=100u
IRH 0 rh dc 1n ac 1
XRH rh 0 0 rhigh w=1u l=100u

* Temperature probe for the 4kTR figures
BTEMP tc 0 V=temper

* Seed the running state
.nodeset v(xbg.vpg)={vdd-1.25} v(kick)=1.55 v(xbg.vcp)={vdd-1.75} v(vbg)=0.97

.include cells/bandgap.spice
.include cells/lvlshift.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
op
let r_rppd = v(rp)/1n
let r_rhigh = v(rh)/1n
let kelvin = v(tc) + 273.15
set kelvin = $&kelvin
set r_rppd = $&r_rppd
set r_rhigh = $&r_rhigh

* Check rppd against 4kTR at 1 kHz
noise v(rp) IRP lin 2 1k 2k
setplot noise1
let expect = sqrt(4*1.380649e-23*$kelvin*$r_rppd)
let ratio = onoise_spectrum[0]/expect
echo "rppd_noise_ratio_to_4kTR = $&ratio"
setplot op1

* Check rhigh against 4kTR at 1 kHz
noise v(rh) IRH lin 2 1k 2k
setplot noise3
let expect = sqrt(4*1.380649e-23*$kelvin*$r_rhigh)
let ratio = onoise_spectrum[0]/expect
echo "rhigh_noise_ratio_to_4kTR = $&ratio"

* Integrate VREF noise from 10 Hz to 100 kHz
echo "progress: VREF noise run"
noise v(vref) VIN dec 20 10 100k
setplot noise6
let vref_noise = onoise_total
echo "vref_noise_rms = $&vref_noise"
let ktc = sqrt(1.380649e-23*$kelvin/100p)
echo "ktc_100pf_rms = $&ktc"
setplot noise5
let f100 = frequency[20]
let d100 = onoise_spectrum[20]
let d1k = onoise_spectrum[40]
let d10k = onoise_spectrum[60]
echo "progress: densities at $&f100 Hz and decades above"
echo "vref_density_100hz = $&d100"
echo "vref_density_1khz = $&d1k"
echo "vref_density_10khz = $&d10k"
.endc
.end
