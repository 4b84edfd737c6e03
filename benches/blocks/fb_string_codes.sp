fb_string ratio, Thevenin resistance and noise at every code
.include cells/fb_string.spice
.include cells/lvlshift.spice
.csparam dvdd_level={dvdd}

* Output and code bits
VSENSE SENSE 0 dc 1.2 ac 0
VSUP VIN33 0 dc {vdd}
VLOG DVDD 0 dc {dvdd}
VB0 B0D 0 dc 0
VB1 B1D 0 dc 0
VB2 B2D 0 dc 0
VB3 B3D 0 dc 0
RB0 B0D B0 1k
RB1 B1D B1 1k
RB2 B2D B2 1k
RB3 B3D B3 1k

* Shift each bit to VIN33 as in the top cell
XL0 B0 S0 S0B DVDD VIN33 0 lvlshift
XL1 B1 S1 S1B DVDD VIN33 0 lvlshift
XL2 B2 S2 S2B DVDD VIN33 0 lvlshift
XL3 B3 S3 S3B DVDD VIN33 0 lvlshift

* Wire loads of the shifter outputs, as in the top cell
CW_S0 S0 0 50f
CW_S0B S0B 0 50f
CW_S1 S1 0 50f
CW_S1B S1B 0 50f
CW_S2 S2 0 50f
CW_S2B S2B 0 50f
CW_S3 S3 0 50f
CW_S3B S3B 0 50f

XSTR SENSE FB S0 S0B S1 S1B S2 S2B S3 S3B 0 fb_string

* Load FB with the input pair and probe it with a test current
CFB FB 0 4p
IPROBE 0 FB dc 0 ac 1

.control
set num_threads=1
let worst = 0
let rthmax = 0
let rswitchmax = 0
let fpolemin = 1e12
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let vout = 1.0 + 0.1*code
        let l0 = $b0*dvdd_level
        let l1 = $b1*dvdd_level
        let l2 = $b2*dvdd_level
        let l3 = $b3*dvdd_level
        alter VB0 dc = $&l0
        alter VB1 dc = $&l1
        alter VB2 dc = $&l2
        alter VB3 dc = $&l3
        alter VSENSE dc = vout
        op
        let ratio = v(FB)/v(SENSE)
        let err = 100*(ratio*vout/0.5 - 1)
        let rstring = ratio*(1-ratio)*vout/(-i(VSENSE))
        set rstring = "$&rstring"
        echo "code $&code ratio = $&ratio"
        echo "ratio_error_pct_code$&code = $&err"
        if abs(err) > worst
          let worst = abs(err)
        end
        ac lin 1 1 1
        let rth = mag(v(FB))
        echo "rth_ohm_code$&code = $&rth"
        let rswitch = rth - $rstring
        echo "switch_path_ohm_code$&code = $&rswitch"
        if rswitch > rswitchmax
          let rswitchmax = rswitch
        end
        if rth > rthmax
          let rthmax = rth
        end
        destroy all

        * Find the FB pole where the string's ratio falls 3 dB below its value at 1 kHz
        alter VSENSE acmag=1
        alter IPROBE acmag=0
        ac dec 20 1k 100meg
        let hfb = mag(v(FB))
        meas ac hfb_ref find hfb at=1k
        let hfb_rel = hfb/hfb_ref
        meas ac fpole when hfb_rel=0.7071 fall=1
        echo "fb_pole_hz_code$&code = $&fpole"
        if fpole < fpolemin
          let fpolemin = fpole
        end
        alter VSENSE acmag=0
        alter IPROBE acmag=1
        destroy all
      end
    end
  end
end
echo "ratio_error_worst_pct = $&worst"
echo "rth_max_ohm = $&rthmax"
echo "switch_path_max_ohm = $&rswitchmax"
echo "fb_pole_min_hz = $&fpolemin"

* Check the string current at code 2 (1.2 V)
let l1 = dvdd_level
alter VB0 dc = 0
alter VB1 dc = $&l1
alter VB2 dc = 0
alter VB3 dc = 0
alter VSENSE dc = 1.2
op
let istring = -i(VSENSE)*1e6
echo "string_current_ua_1v2 = $&istring"
let rtotal = 1.2e6/istring
echo "string_resistance_ohm = $&rtotal"

* Integrate the noise at FB and refer it to OUT at 1.2 V
noise v(FB) VSENSE dec 20 10 100k
setplot noise2
let vn_fb = onoise_total*1e6
echo "noise_fb_uvrms_1v2 = $&vn_fb"
let vn_out = onoise_total*1e6*1.2/0.5
echo "noise_out_uvrms_1v2 = $&vn_out"
.endc
.end
