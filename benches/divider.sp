* divider and pocket currents of the current-generator core

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core
xcore vref vdda 0 i1 i2 vref2 sensor_core

* CFC input diodes, each fed through its own ammeter
* A copy of the CFC's self-cascoded input pair: long upper device, short lower device, one gate on the drain.
vmeas1 vdda load1 0
xupper1 mid1 i1 load1 vdda sky130_fd_pr__pfet_01v8 w=16.5 l=8 ad=4.79 as=4.79 pd=33.58 ps=33.58
xlower1 i1 i1 mid1 vdda sky130_fd_pr__pfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58
vmeas2 vdda load2 0
xupper2 mid2 i2 load2 vdda sky130_fd_pr__pfet_01v8 w=16.5 l=8 ad=4.79 as=4.79 pd=33.58 ps=33.58
xlower2 i2 i2 mid2 vdda sky130_fd_pr__pfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58

* start the loads near their diode voltage
.nodeset v(i1)={vdd-0.75} v(i2)={vdd-0.75}

.save i(vreference) i(vmeas1)

.control
* zero the pocket diodes' series resistance
* The kit's rs of about 1e-10 ohm swamps every sub-nA node in double precision; without it nothing physical changes.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  altermod xcore.xdiv.xpk{$k}:diodeint rs=0
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xcore.xstv.xpk{$k}:diodeint rs=0
end
altermod xcore.xatv.xpk1:diodeint rs=0

* sum the pocket currents at the configured gmin
op
let pocket = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  let pocket = pocket - @d.xcore.xdiv.xpk{$k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
end
let stack = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let stack = stack - @d.xcore.xstv.xpk{$k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
end
let i_d = -i(vreference)
let i1 = i(vmeas1)
let leak = 100 * pocket / i_d
let stackpct = 100 * stack / i1
echo "leakage_pct = $&leak"
echo "i_d_a = $&i_d"
echo "i1_a = $&i1"
echo "stack_pocket_pct = $&stackpct"

* repeat at ten times lower gmin, which must not move the figures
option gmin=1e-16
op
let pocket = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  let pocket = pocket - @d.xcore.xdiv.xpk{$k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
end
let stack = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let stack = stack - @d.xcore.xstv.xpk{$k}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
end
let i_d = -i(vreference)
let i1 = i(vmeas1)
let leak = 100 * pocket / i_d
let stackpct = 100 * stack / i1
echo "leakage_pct_gmin16 = $&leak"
echo "i_d_a_gmin16 = $&i_d"
echo "i1_a_gmin16 = $&i1"
echo "stack_pocket_pct_gmin16 = $&stackpct"
.endc

.end
