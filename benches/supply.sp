* supply sensitivity of f2/f1

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core and converters in readout, CFC1 on its own bias, CFC2 at the mid code
xcore vref vdda 0 i1 i2 vref2 sensor_core
xcfc1 vdda 0 i1 bias1 bias2 0 0 0 0 0 vdda vref2 out1 cfc_k4
xcfc2 vdda 0 i2 bias2 bias2 0 0 0 0 0 vdda vref2 out2 cfc

* clock buffers and wire loads as in the top level
xclk1 out1 0 0 vdda vdda clk1 sky130_fd_sc_hd__buf_2
xclk2 out2 0 0 vdda vdda clk2 sky130_fd_sc_hd__buf_2
cclk1 clk1 0 5f
cclk2 clk2 0 5f
cw_out1 out1 0 5f
cw_out2 out2 0 5f
cw_bias2 bias2 0 20f
cw_vref2 vref2 0 20f
cw_i1 i1 0 10f
cw_i2 i2 0 10f

* kick one cell of each ring
* As in the oscillator bench: cell 1 tripped with its capacitor at 0.45 V, cell 3 charging from 0.1 V.
.ic v(xcfc1.o1)={vdd} v(xcfc2.o1)={vdd} v(xcfc1.c1)=0.45 v(xcfc2.c1)=0.45 v(xcfc1.c3)=0.1 v(xcfc2.c3)=0.1

* guide the operating point to the bias levels
.nodeset v(i1)={vdd-0.92} v(i2)={vdd-0.8} v(bias1)={vdd-0.92} v(bias2)={vdd-0.8}
.nodeset v(xcfc1.nb)=0.3 v(xcfc2.nb)=0.35 v(xcfc1.vr)=0.376 v(xcfc2.vr)=0.376 v(vref2)=0.376
.nodeset v(xcfc1.xfilter.r1)=0.376 v(xcfc1.xfilter.r2)=0.376 v(xcfc1.xfilter.r3)=0.376 v(xcfc1.xfilter.r4)=0.376 v(xcfc1.xfilter.r5)=0.376 v(xcfc1.xfilter.r6)=0.376 v(xcfc1.xfilter.r7)=0.376 v(xcfc1.xfilter.r8)=0.376 v(xcfc1.xfilter.r9)=0.376 v(xcfc1.xfilter.r10)=0.376 v(xcfc1.xfilter.r11)=0.376 v(xcfc1.xfilter.r12)=0.376 v(xcfc1.xfilter.r13)=0.376 v(xcfc1.xfilter.r14)=0.376
.nodeset v(xcfc2.xfilter.r1)=0.376 v(xcfc2.xfilter.r2)=0.376 v(xcfc2.xfilter.r3)=0.376 v(xcfc2.xfilter.r4)=0.376 v(xcfc2.xfilter.r5)=0.376 v(xcfc2.xfilter.r6)=0.376 v(xcfc2.xfilter.r7)=0.376 v(xcfc2.xfilter.r8)=0.376 v(xcfc2.xfilter.r9)=0.376 v(xcfc2.xfilter.r10)=0.376 v(xcfc2.xfilter.r11)=0.376 v(xcfc2.xfilter.r12)=0.376 v(xcfc2.xfilter.r13)=0.376 v(xcfc2.xfilter.r14)=0.376
.nodeset v(xcfc1.xring.xregen.s)={vdd} v(xcfc2.xring.xregen.s)={vdd} v(xcfc1.xring.xregen.qb)=0 v(xcfc2.xring.xregen.qb)=0

* slope of I2/I1 on the kit's models, from the ratio bench
.param ratio_slope=0.009
.csparam ratio_slope={ratio_slope}
.csparam reference={vref}

.control
set num_threads=1

* restart the deck at this supply
* A reset drops the pocket altermod lines, so they follow it.
alterparam vdd = 1.62
reset
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  altermod xcore.xdiv.xpk{$k}:diodeint rs=0
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xcore.xstv.xpk{$k}:diodeint rs=0
end
altermod xcore.xatv.xpk1:diodeint rs=0
foreach converter xcfc1 xcfc2
  foreach cell xcell1 xcell2 xcell3
    altermod {$converter}.xring.{$cell}.xpk:diodeint rs=0
  end
end
echo supply: running at 1.62 V

* read I1 from the kicked state, as the oscillator bench does
* A plain operating point of the rings fails at ss_0C_1v62, so the start of a short transient stands in.
save @r.xcfc1.xdiode.rstrap[i] @r.xcfc2.xdiode.rstrap[i] v(vref2)
tran 1n 2n
let i1_pa = abs(@r.xcfc1.xdiode.rstrap[i][0])*1e12
let i2_pa = abs(@r.xcfc2.xdiode.rstrap[i][0])*1e12
let vref2_mv = v(vref2)[0]*1000
print vref2_mv i1_pa i2_pa

* sixteen periods of f1 at 0.3 pC a period and 2 x I1, timed on each ring's second capacitor
* The clock outputs may carry second edges; a ring's timing capacitor crosses half of VREF2 once a period.
* The step limit of the oscillator bench, about 1/800 of a period, holds single periods near 0.2 %.
save v(xcfc1.c2) v(xcfc2.c2)
let stop = 16*0.3e-12/(2*i1_pa*1e-12)
let step = stop/64000
let limit = stop/12800
option method=gear
tran $&step $&stop 0 $&limit
let half_vref2 = $&reference*47/50/2
meas tran ring1_a when v(xcfc1.c2)=$&half_vref2 rise=4
meas tran ring1_b when v(xcfc1.c2)=$&half_vref2 rise=14
meas tran ring2_a when v(xcfc2.c2)=$&half_vref2 rise=1 from=$&ring1_a
meas tran ring2_b when v(xcfc2.c2)=$&half_vref2 rise=11 from=$&ring1_a
let ratio = ((ring1_b - ring1_a)/10)/((ring2_b - ring2_a)/10)
set ratio_low = "$&ratio"
echo supply: f2/f1 = $&ratio at 1.62 V

* restart the deck at this supply
* A reset drops the pocket altermod lines, so they follow it.
alterparam vdd = 1.98
reset
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50
  altermod xcore.xdiv.xpk{$k}:diodeint rs=0
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xcore.xstv.xpk{$k}:diodeint rs=0
end
altermod xcore.xatv.xpk1:diodeint rs=0
foreach converter xcfc1 xcfc2
  foreach cell xcell1 xcell2 xcell3
    altermod {$converter}.xring.{$cell}.xpk:diodeint rs=0
  end
end
echo supply: running at 1.98 V

* read I1 from the kicked state, as the oscillator bench does
* A plain operating point of the rings fails at ss_0C_1v62, so the start of a short transient stands in.
save @r.xcfc1.xdiode.rstrap[i] @r.xcfc2.xdiode.rstrap[i] v(vref2)
tran 1n 2n
let i1_pa = abs(@r.xcfc1.xdiode.rstrap[i][0])*1e12
let i2_pa = abs(@r.xcfc2.xdiode.rstrap[i][0])*1e12
let vref2_mv = v(vref2)[0]*1000
print vref2_mv i1_pa i2_pa

* sixteen periods of f1 at 0.3 pC a period and 2 x I1, timed on each ring's second capacitor
* The clock outputs may carry second edges; a ring's timing capacitor crosses half of VREF2 once a period.
* The step limit of the oscillator bench, about 1/800 of a period, holds single periods near 0.2 %.
save v(xcfc1.c2) v(xcfc2.c2)
let stop = 16*0.3e-12/(2*i1_pa*1e-12)
let step = stop/64000
let limit = stop/12800
option method=gear
tran $&step $&stop 0 $&limit
let half_vref2 = $&reference*47/50/2
meas tran ring1_a when v(xcfc1.c2)=$&half_vref2 rise=4
meas tran ring1_b when v(xcfc1.c2)=$&half_vref2 rise=14
meas tran ring2_a when v(xcfc2.c2)=$&half_vref2 rise=1 from=$&ring1_a
meas tran ring2_b when v(xcfc2.c2)=$&half_vref2 rise=11 from=$&ring1_a
let ratio = ((ring1_b - ring1_a)/10)/((ring2_b - ring2_a)/10)
set ratio_high = "$&ratio"
echo supply: f2/f1 = $&ratio at 1.98 V

* convert to degrees per volt
let ratio_low = $ratio_low
let ratio_high = $ratio_high
let sensitivity = abs(ratio_high - ratio_low)/$&ratio_slope/0.36
echo ratio_low = $&ratio_low
echo ratio_high = $&ratio_high
echo sensitivity_c_per_v = $&sensitivity
.endc
.end
