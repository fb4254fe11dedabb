* divider and pocket currents of the current-generator core

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core, its VDDA through an ammeter
* Only the pocket junctions draw from the core's VDDA, so this ammeter reads their sum on the schematic and
* on the extraction alike.
vpocket vdda pocket 0
xcore vref pocket 0 i1 i2 vref2 sensor_core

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

.save i(vreference) i(vmeas1) i(vpocket)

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

* all pockets at both gmin values
op
let all15 = i(vpocket)
set all15 = $&all15
let i_d15 = -i(vreference)
set i_d15 = $&i_d15
let i1_15 = i(vmeas1)
set i1_15 = $&i1_15
option gmin=1e-16
op
let all16 = i(vpocket)
set all16 = $&all16
let i_d16 = -i(vreference)
set i_d16 = $&i_d16
let i1_16 = i(vmeas1)
set i1_16 = $&i1_16

* divider pockets, the stack and cascode junctions nearly switched off
* With js and jsw at 1e-40 the stack and cascode junctions still leak about 14 % of their current (tt, 70 C),
* which this figure takes as the divider's, so leakage_pct reads high by about 0.12 % of I_D.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xcore.xstv.xpk{$k}:diodeint js=1e-40 jsw=1e-40
end
altermod xcore.xatv.xpk1:diodeint js=1e-40 jsw=1e-40
op
let divider16 = i(vpocket)
set divider16 = $&divider16
option gmin=1e-15
op
let divider15 = i(vpocket)
set divider15 = $&divider15

* each op is a plot of its own, so its figures carry over as variables
let leak = 100 * $divider15 / $i_d15
let stackpct = 100 * ($all15 - $divider15) / $i1_15
echo "leakage_pct = $&leak"
echo "i_d_a = $i_d15"
echo "i1_a = $i1_15"
echo "stack_pocket_pct = $&stackpct"
let leak = 100 * $divider16 / $i_d16
let stackpct = 100 * ($all16 - $divider16) / $i1_16
echo "leakage_pct_gmin16 = $&leak"
echo "i_d_a_gmin16 = $i_d16"
echo "i1_a_gmin16 = $i1_16"
echo "stack_pocket_pct_gmin16 = $&stackpct"
.endc

.end
