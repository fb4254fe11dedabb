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

* start each ring from one kicked cell
.ic v(xcfc1.o1)={vdd} v(xcfc2.o1)={vdd}

* guide the operating point to the bias levels
.nodeset v(i1)={vdd-0.75} v(i2)={vdd-0.7} v(bias1)={vdd-0.75} v(bias2)={vdd-0.7}
.nodeset v(xcore.t1)=0.008 v(xcore.t2)=0.016 v(xcore.t3)=0.024 v(xcore.t4)=0.032 v(xcore.t5)=0.040 v(xcore.t6)=0.048 v(xcore.t7)=0.056 v(xcore.t8)=0.064
+ v(xcore.t9)=0.072 v(xcore.t10)=0.080 v(xcore.t11)=0.088 v(xcore.t12)=0.096 v(xcore.t13)=0.104 v(xcore.t14)=0.112 v(xcore.t15)=0.120 v(xcore.t16)=0.128
+ v(xcore.t17)=0.136 v(xcore.t18)=0.144 v(xcore.t19)=0.152 v(xcore.t20)=0.160 v(xcore.t21)=0.168 v(xcore.t22)=0.176 v(xcore.t23)=0.184 v(xcore.t24)=0.192
+ v(xcore.t25)=0.200 v(xcore.t26)=0.208 v(xcore.t27)=0.216 v(xcore.t28)=0.224 v(xcore.t29)=0.232 v(xcore.t30)=0.240 v(xcore.t31)=0.248 v(xcore.t32)=0.256
+ v(xcore.t33)=0.264 v(xcore.t34)=0.272 v(xcore.t35)=0.280 v(xcore.t36)=0.288 v(xcore.t37)=0.296 v(xcore.t38)=0.304 v(xcore.t39)=0.312 v(xcore.t40)=0.320
+ v(xcore.t41)=0.328 v(xcore.t42)=0.336 v(xcore.t43)=0.344 v(xcore.t45)=0.360 v(xcore.t46)=0.368 v(xcore.t47)=0.376 v(xcore.t48)=0.384 v(xcore.t49)=0.392
.nodeset v(xcfc1.nb)=0.3 v(xcfc2.nb)=0.35 v(xcfc1.vr)=0.352 v(xcfc2.vr)=0.352 v(vref2)=0.352
.csparam supply_level={vdd}

.control
set num_threads=1

* check the operating point with the divider at DC
op
let vref2_mv = v(vref2)*1000
let bias1_v = v(bias1)
print vref2_mv bias1_v
save v(clk1) v(clk2)

* Extend the run fourfold until six rising edges of clk1 are in, so the length follows the period count.
let half = supply_level/2
let stop = 4m
let edges = 0
while edges < 6
  let step = stop/20000
  let limit = stop/4000
  tran $&step $&stop 0 $&limit
  let high = v(clk1) > half
  let n = length(high)
  let rising = high[1,n-1] - high[0,n-2]
  let edges = sum(rising > 0.5)
  if edges < 6
    let stop = stop*4
  end
  if stop > 1
    echo too few edges
    quit 1
  end
end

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
