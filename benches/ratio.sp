* I2/I1 of the current-generator core over temperature

* pocket junction scale, 1 but in the leakage crossing
.param pocket_leak = 1
.csparam pocket_leak = {pocket_leak}

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core
xcore vref vdda 0 i1 i2 vref2 sensor_core

* CFC input diodes, each fed through its own ammeter
* Copies of the converters' diodes, each a count of the CFC's mirror unit (8.25/8 over 8.25/1): one for CFC1,
* four for CFC2, so that each node sits where the CFC holds it.
vmeas1 vdda load1 0
xupper1 mid1 i1 load1 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=8 ad=2.39 as=2.39 pd=17.08 ps=17.08
xlower1 i1 i1 mid1 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08
vmeas2 vdda load2 0
xupper2 mid2 i2 load2 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=8 ad=2.39 as=2.39 pd=17.08 ps=17.08
xlower2 i2 i2 mid2 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08
xupper3 mid3 i2 load2 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=8 ad=2.39 as=2.39 pd=17.08 ps=17.08
xlower3 i2 i2 mid3 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08
xupper4 mid4 i2 load2 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=8 ad=2.39 as=2.39 pd=17.08 ps=17.08
xlower4 i2 i2 mid4 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08
xupper5 mid5 i2 load2 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=8 ad=2.39 as=2.39 pd=17.08 ps=17.08
xlower5 i2 i2 mid5 vdda sky130_fd_pr__pfet_01v8 w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08

* start the loads near their diode voltage
.nodeset v(i1)={vdd-0.75} v(i2)={vdd-0.75}

.save i(vmeas1) i(vmeas2) v(vref) v(xcore.xstv.s1) v(xcore.xatv.d2) v(i1)

.control
* zero the pocket diodes' series resistance, scale their saturation currents
* The kit's rs of about 1e-10 ohm swamps every sub-nA node in double precision; without it nothing physical changes.
* The saturation currents are read from the kit's model before any change and scaled by pocket_leak. Each
* altermod call carries one parameter, since ngspice applied only the first of several.
let js = pocket_leak * @xcore.xatv.xpk1:diodeint[js]
let jsw = pocket_leak * @xcore.xatv.xpk1:diodeint[jsw]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  altermod xcore.xdiv.xpk{$k}:diodeint rs=0
  altermod xcore.xdiv.xpk{$k}:diodeint is=$&js
  altermod xcore.xdiv.xpk{$k}:diodeint isw=$&jsw
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xcore.xstv.xpk{$k}:diodeint rs=0
  altermod xcore.xstv.xpk{$k}:diodeint is=$&js
  altermod xcore.xstv.xpk{$k}:diodeint isw=$&jsw
end
altermod xcore.xatv.xpk1:diodeint rs=0
altermod xcore.xatv.xpk1:diodeint is=$&js
altermod xcore.xatv.xpk1:diodeint isw=$&jsw
echo "pocket_js = $&js"

* take I1 at the corner's own temperature
op
let i1_corner = i(vmeas1)
echo "i1_a = $&i1_corner"
let vi1 = v(i1)
echo "v_i1_v = $&vi1"

* sweep 0 to 70 C in 1 C steps, so that index k is k C
dc temp 0 70 1
let ratio = i(vmeas2) / i(vmeas1)
if length(ratio) <> 71
  echo "ratio: temperature sweep has the wrong length"
  quit 1
end
let tsweep = vector(71)
let r0 = ratio[0]
let r60 = ratio[60]
let i1_0 = i(vmeas1)[0]
let i1_70 = i(vmeas1)[70]
echo "i1_0c_a = $&i1_0"
echo "i1_70c_a = $&i1_70"

* apply the two-point trim at 0 and 60 C
let slope = (r60 - r0) / 60
let tread = 60 * (ratio - r0) / (r60 - r0)
let terr = vecmax(abs(tread - tsweep))
let terr_c = tread - tsweep
wrdata ratio_sweep.txt ratio terr_c
echo "temp_error_c = $&terr"
echo "slope_per_c = $&slope"
let r27 = ratio[27]
echo "i2_over_i1 = $&r27"

* compare V_DS1 with VREF/50
let dv = v(vref) / 50
let vds1 = v(xcore.xstv.s1)
let vds1_err = 100 * vecmax(abs(vds1 / dv - 1))
echo "vds1_error_pct = $&vds1_err"
let vds1_0 = 1000 * vds1[0]
let vds1_70 = 1000 * vds1[70]
echo "vds1_0c_mv = $&vds1_0"
echo "vds1_70c_mv = $&vds1_70"
let vds2 = v(xcore.xatv.d2)
let vds2_min = 1000 * vecmin(vds2)
let vds2_max = 1000 * vecmax(vds2)
echo "vds2_min_mv = $&vds2_min"
echo "vds2_max_mv = $&vds2_max"
.endc

.end
