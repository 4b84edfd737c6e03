Polaris-ldo VIN18 up before VIN33
.include cells/polaris_ldo.spice
.include cells/pass_array_33.spice
.include cells/pass_array_18.spice
.include benches/lib/harness.spice

* VIN18 up from the operating point on, VIN33 at 0 V until t33 and then ramped, 1.2 V into 120 Ohm
* Until either follower is enabled only VIN18 can drive OUT, so the current into the load and the
* output capacitor is then the current from VIN18 to OUT. The window closes where EN33 or EN18 first
* rises (benches/post/rail_order.py), or at the end of the VIN33 ramp: at ff_hot bias-ok rose before
* the end of the ramp, and the 3.3 V array then charged OUT as it should.
.param code=2 vset={1 + 0.1*code} t33=1m
.param twin={t33 + tramp} tstop={t33 + tramp + 20u}
.csparam vdd={vdd} vin18={vin18} t33={t33} twin={twin} tstop={tstop} rload={vset/10m}
VSENSE out sense 0
RLOAD out 0 {vset/10m}

* Second-order gear with a 1 us cap resolves the 100 us VIN33 ramp and the currents it couples into
* OUT. The run starts with every node at 0 V and VIN18 up (uic), since an operating point with VIN33
* absent failed at ss_cold on the 1.8 V rail; the window skips the first 0.5 ms, in which VIN18
* charges the nodes.
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) i(VS18) i(LESL) v(xdut.en33) v(xdut.en18)

* Start from VIN18 alone and hold VIN33 at 0 V until t33
let v33 = vdd
let v18 = vin18
let t33a = t33
let t33b = twin
alter vs33 dc = 0
alter @vs33[pwl] = [ 0 0 $&t33a 0 $&t33b $&v33 ]
alter @vs18[pwl] = [ 0 $&v18 $&t33b $&v18 ]
echo "VIN18 at $&v18 V, VIN33 at 0 V until $&t33a s and at $&v33 V from $&t33b s"
let tend = tstop
tran 1u $&tend uic

* currents into OUT and from VIN18, and the follower enables
let iout = abs(v(out)/rload + i(LESL))
let i18 = abs(i(VS18))
let enable = (v(xdut.en33) + v(xdut.en18) + abs(v(xdut.en33) - v(xdut.en18)))/2
set wr_singlescale
set wr_vecnames
wrdata rail_order.txt iout i18 v(out) enable
echo "window end $&t33b"
.endc
.end
