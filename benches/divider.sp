* divider and pocket currents of the current-generator core

* CFC input device, the load of I1 and I2
.param cfc_in_w = 16
.param cfc_in_l = 8

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core
xcore vref vdda 0 i1 i2 vref2 sensor_core

* CFC input diodes, each fed through its own ammeter
vmeas1 vdda load1 0
xload1 i1 i1 load1 vdda sky130_fd_pr__pfet_01v8 w={cfc_in_w} l={cfc_in_l}
+ ad={cfc_in_w*0.29} as={cfc_in_w*0.29} pd={2*cfc_in_w+0.58} ps={2*cfc_in_w+0.58}
vmeas2 vdda load2 0
xload2 i2 i2 load2 vdda sky130_fd_pr__pfet_01v8 w={cfc_in_w} l={cfc_in_l}
+ ad={cfc_in_w*0.29} as={cfc_in_w*0.29} pd={2*cfc_in_w+0.58} ps={2*cfc_in_w+0.58}

* start the loads near their diode voltage
.nodeset v(i1)={vdd-0.5} v(i2)={vdd-0.5}

.save i(vreference) i(vmeas1)

.control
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
echo "stack_pocket_pct = $&stackpct"

* repeat ten times lower gmin, which must not move the figures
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
echo "stack_pocket_pct_gmin16 = $&stackpct"
.endc

.end
