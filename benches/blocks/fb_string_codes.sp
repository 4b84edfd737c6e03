fb_string ratio, Thevenin resistance and noise at every code
.include cells/fb_string.spice

* Output and code bits
VSENSE SENSE 0 dc 1.2 ac 0
VSUP VIN33 0 dc {vdd}
VB0 B0 0 dc 0
VB1 B1 0 dc 0
VB2 B2 0 dc 0
VB3 B3 0 dc 0

* Drive each bit and its complement through a buffer-like source impedance
BS0 S0D 0 v = v(B0)*v(VIN33)
BS0B S0BD 0 v = (1-v(B0))*v(VIN33)
BS1 S1D 0 v = v(B1)*v(VIN33)
BS1B S1BD 0 v = (1-v(B1))*v(VIN33)
BS2 S2D 0 v = v(B2)*v(VIN33)
BS2B S2BD 0 v = (1-v(B2))*v(VIN33)
BS3 S3D 0 v = v(B3)*v(VIN33)
BS3B S3BD 0 v = (1-v(B3))*v(VIN33)
RS0 S0D S0 1k
RS0B S0BD S0B 1k
RS1 S1D S1 1k
RS1B S1BD S1B 1k
RS2 S2D S2 1k
RS2B S2BD S2B 1k
RS3 S3D S3 1k
RS3B S3BD S3B 1k

XSTR SENSE FB S0 S0B S1 S1B S2 S2B S3 S3B 0 fb_string

* Load FB with the input pair and probe it with a test current
CFB FB 0 4p
IPROBE 0 FB dc 0 ac 1

.control
set num_threads=1
let worst = 0
let rthmax = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let vout = 1.0 + 0.1*code
        alter VB0 dc = $b0
        alter VB1 dc = $b1
        alter VB2 dc = $b2
        alter VB3 dc = $b3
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
        if rth > rthmax
          let rthmax = rth
        end
        let fpole = 1/(2*pi*rth*4e-12)
        echo "fb_pole_hz_code$&code = $&fpole"
        destroy all
      end
    end
  end
end
echo "ratio_error_worst_pct = $&worst"
echo "rth_max_ohm = $&rthmax"

* Check the string current at code 2 (1.2 V)
alter VB0 dc = 0
alter VB1 dc = 1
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
