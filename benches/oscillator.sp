* f1 and f2 of the two CFCs on the current-generator core

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core and converters
* CFC1 holds the fixed mid code and CFC2 the mid code, cal off.
xcore vref vdda 0 i1 i2 vref2 sensor_core
xcfc1 vdda 0 i1 bias1 bias2 0 0 0 0 0 vdda vref2 out1 cfc
xcfc2 vdda 0 i2 bias2 bias2 0 0 0 0 0 vdda vref2 out2 cfc

* clock buffers as in the top level
xclk1 out1 0 0 vdda vdda clk1 sky130_fd_sc_hd__buf_2
xclk2 out2 0 0 vdda vdda clk2 sky130_fd_sc_hd__buf_2
cw_out1 out1 0 5f
cw_out2 out2 0 5f
cw_bias2 bias2 0 20f
cw_vref2 vref2 0 20f

* kick one cell of each ring
* The initial condition holds cell 1's output high through the starting operating point only. The
* capacitors of that state are pinned too (cell 1 tripped, cell 3 charging): cut off from their sources,
* they float and stall the operating point.
.ic v(xcfc1.o1)={vdd} v(xcfc2.o1)={vdd} v(xcfc1.c1)=0.45 v(xcfc2.c1)=0.45 v(xcfc1.c3)=0.1 v(xcfc2.c3)=0.1

* guide the operating point to the bias levels
* The divider and the stack carry their own nodesets.
.nodeset v(i1)={vdd-0.87} v(i2)={vdd-0.8} v(bias1)={vdd-0.87} v(bias2)={vdd-0.8}
.nodeset v(xcfc1.nb)=0.3 v(xcfc2.nb)=0.35 v(xcfc1.vr)=0.376 v(xcfc2.vr)=0.376 v(vref2)=0.376
.nodeset v(xcfc1.xfilter.r1)=0.376 v(xcfc1.xfilter.r2)=0.376 v(xcfc1.xfilter.r3)=0.376 v(xcfc1.xfilter.r4)=0.376 v(xcfc1.xfilter.r5)=0.376 v(xcfc1.xfilter.r6)=0.376 v(xcfc1.xfilter.r7)=0.376 v(xcfc1.xfilter.r8)=0.376 v(xcfc1.xfilter.r9)=0.376 v(xcfc1.xfilter.r10)=0.376 v(xcfc1.xfilter.r11)=0.376 v(xcfc1.xfilter.r12)=0.376 v(xcfc1.xfilter.r13)=0.376 v(xcfc1.xfilter.r14)=0.376
.nodeset v(xcfc2.xfilter.r1)=0.376 v(xcfc2.xfilter.r2)=0.376 v(xcfc2.xfilter.r3)=0.376 v(xcfc2.xfilter.r4)=0.376 v(xcfc2.xfilter.r5)=0.376 v(xcfc2.xfilter.r6)=0.376 v(xcfc2.xfilter.r7)=0.376 v(xcfc2.xfilter.r8)=0.376 v(xcfc2.xfilter.r9)=0.376 v(xcfc2.xfilter.r10)=0.376 v(xcfc2.xfilter.r11)=0.376 v(xcfc2.xfilter.r12)=0.376 v(xcfc2.xfilter.r13)=0.376 v(xcfc2.xfilter.r14)=0.376
.csparam supply_level={vdd}

.control
set num_threads=1

* zero the pocket diodes' series resistance
* The kit's rs of about 1e-10 ohm swamps every sub-nA node in double precision; without it nothing physical changes.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  altermod xcore.xdiv.xpk{$k}:diodeint rs=0
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xcore.xstv.xpk{$k}:diodeint rs=0
end
altermod xcore.xatv.xpk1:diodeint rs=0
foreach converter xcfc1 xcfc2
  foreach cell xcell1 xcell2 xcell3
    altermod {$converter}.{$cell}.xpk:diodeint rs=0
  end
end

* check the operating point with the divider at DC
op
let vref2_mv = v(vref2)*1000
let vr1_mv = v(xcfc1.vr)*1000
let bias1_v = v(bias1)
let bias2_v = v(bias2)
let t30_mv = v(xcore.t30)*1000
let i1_pa = abs(@m.xcfc1.xbias.xdiodeupper.msky130_fd_pr__pfet_01v8[id])*1e12
let i2_pa = abs(@m.xcfc2.xbias.xdiodeupper.msky130_fd_pr__pfet_01v8[id])*1e12
print vref2_mv vr1_mv t30_mv bias1_v bias2_v i1_pa i2_pa
save v(clk1) v(clk2)

* size the run to eight periods of f1 from I1, at 0.4 pC a period
let stop = 8*0.4e-12/(i1_pa*1e-12)
let step = stop/20000
let limit = stop/4000
tran $&step $&stop 0 $&limit
let half = supply_level/2

* measure from the third rising edge, after start-up
meas tran clk1_r3 when v(clk1)=$&half rise=3
meas tran clk1_r6 when v(clk1)=$&half rise=6
meas tran clk2_r3 when v(clk2)=$&half rise=3 from=clk1_r3
meas tran clk2_r7 when v(clk2)=$&half rise=7 from=clk1_r3
let f1_hz = 3/(clk1_r6-clk1_r3)
let f2_hz = 4/(clk2_r7-clk2_r3)
let f2_over_f1 = f2_hz/f1_hz
print f1_hz f2_hz f2_over_f1
.endc
.end
