* Error amplifier fixture

* Code bits, enables and divider
.param code={floor((vout-1.0)*10+0.5)}
.param s3={floor(code/8)} s2={floor(code/4)-2*floor(code/8)}
.param en33={rail > 2.5 ? 1 : 0} en18={1-en33}
.param rbot={60k*0.5/vout} rtop={60k-60k*0.5/vout}

.include cells/pass_unit.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include cells/error_amp.spice

* Supplies and stand-ins
Vvin33 vin33 0 dc {vdd} ac {acvin33}
Vvin18 vin18 0 dc {vin18} ac {acvin18}
* VMAX18 selector, tied to the higher of VIN18 and OUT
Rvmax18 vmax18 vin18 {vin18 >= vout ? 1 : 1e12}
Rvmaxout vmax18 out {vin18 >= vout ? 1e12 : 1}
Vref vrefsrc 0 dc 0.5
Rref vrefsrc vref 10k
Ibamp vin33 ibamp dc 5u

* Control lines through 1 kOhm
Ven33 en33s 0 {en33*vdd}
Ven33b en33bs 0 {(1-en33)*vdd}
Ven18 en18s 0 {en18*vdd}
Ven18b en18bs 0 {(1-en18)*vdd}
Vs2 s2s 0 {s2*vdd}
Vs2b s2bs 0 {(1-s2)*vdd}
Vs3 s3s 0 {s3*vdd}
Vs3b s3bs 0 {(1-s3)*vdd}
Ren33 en33s en33 1k
Ren33b en33bs en33b 1k
Ren18 en18s en18 1k
Ren18b en18bs en18b 1k
Rs2 s2s s2 1k
Rs2b s2bs s2b 1k
Rs3 s3s s3 1k
Rs3b s3bs s3b 1k

* Off-gate pulls of rail_driver
Rg33off gate33 vin33 {en33 > 0.5 ? 1e12 : 100k}
Rg18off gate18 vmax18 {en18 > 0.5 ? 1e12 : 100k}

* Amplifier and pass arrays
Xamp vref fb gate33 gate18 en33 en33b en18 en18b s2 s2b s3 s3b ibamp vin33 vin18 0 error_amp
Xp33 out gate33 vin33 vin33 pass_array_33
Xp18 out gate18 vin18 vmax18 pass_array_18

* Loop break at the top of the divider
Vprobe out sense dc 0 ac {acprobe}
Iprobe 0 out dc 0 ac {acinj}

* Divider stand-in for fb_string
XRtop sense fb 0 rppd w=2u l={rtop/260*2u}
XRbot fb 0 0 rppd w=2u l={rbot/260*2u}

* Output capacitor
Cout out cesr {cout}
Resr cesr cesl {esr}
Lesl cesl 0 1n

* Start the operating point near regulation
.nodeset v(out)={vout} v(sense)={vout} v(fb)=0.5 v(ibamp)=0.95 v(xamp.nb)=0.95 v(xamp.pb0)={vdd-0.7} v(xamp.pb)={vdd-0.7}
+ v(xamp.y)=0.65 v(gate18)={en18 > 0.5 ? vin18-0.6 : max(vin18,vout)} v(gate33)={en33 > 0.5 ? vdd-0.8 : vdd}

* Shunt every node with 100 GOhm, because the operating point fails at light load without it.
.option rshunt=1e11
