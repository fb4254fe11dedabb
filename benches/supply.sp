* supply sensitivity of the reading D'/2^N, readout f2/f1 over cal f2/f1 at the same code and supply

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supply and reference
vsupply vdda 0 {vdd}
.param calv=0
vreference reference 0 {vref}
rreference reference vref 10k

* core and converters at the mid code; CAL moves CFC1 from its own bias line to CFC2's
* calv is 0 in readout and the supply in cal.
vcal cal 0 {calv}
xcore vref vdda 0 i1 i2 vref2 sensor_core
xcfc1 vdda 0 i1 bias1 bias2 cal 0 0 0 0 vdda vref2 out1 cfc_k4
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
cw_cal cal 0 10f

* circuit temperature, read by the control section
btemperature temperature 0 v=temper

* kick one cell of each ring
* As in the oscillator bench: cell 1 tripped with its capacitor at 0.45 V, cell 3 charging from 0.1 V.
.ic v(xcfc1.o1)={vdd} v(xcfc2.o1)={vdd} v(xcfc1.c1)=0.45 v(xcfc2.c1)=0.45 v(xcfc1.c3)=0.1 v(xcfc2.c3)=0.1

* guide the operating point to the bias levels
.nodeset v(i1)={vdd-0.92} v(i2)={vdd-0.8} v(bias1)={vdd-0.92} v(bias2)={vdd-0.8}
.nodeset v(xcfc1.nb)=0.3 v(xcfc2.nb)=0.35 v(xcfc1.vr)=0.376 v(xcfc2.vr)=0.376 v(vref2)=0.376
.nodeset v(xcfc1.xfilter.r1)=0.376 v(xcfc1.xfilter.r2)=0.376 v(xcfc1.xfilter.r3)=0.376 v(xcfc1.xfilter.r4)=0.376 v(xcfc1.xfilter.r5)=0.376 v(xcfc1.xfilter.r6)=0.376 v(xcfc1.xfilter.r7)=0.376 v(xcfc1.xfilter.r8)=0.376 v(xcfc1.xfilter.r9)=0.376 v(xcfc1.xfilter.r10)=0.376 v(xcfc1.xfilter.r11)=0.376 v(xcfc1.xfilter.r12)=0.376 v(xcfc1.xfilter.r13)=0.376 v(xcfc1.xfilter.r14)=0.376
.nodeset v(xcfc2.xfilter.r1)=0.376 v(xcfc2.xfilter.r2)=0.376 v(xcfc2.xfilter.r3)=0.376 v(xcfc2.xfilter.r4)=0.376 v(xcfc2.xfilter.r5)=0.376 v(xcfc2.xfilter.r6)=0.376 v(xcfc2.xfilter.r7)=0.376 v(xcfc2.xfilter.r8)=0.376 v(xcfc2.xfilter.r9)=0.376 v(xcfc2.xfilter.r10)=0.376 v(xcfc2.xfilter.r11)=0.376 v(xcfc2.xfilter.r12)=0.376 v(xcfc2.xfilter.r13)=0.376 v(xcfc2.xfilter.r14)=0.376
.nodeset v(xcfc1.xring.xregen.s)={vdd} v(xcfc2.xring.xregen.s)={vdd} v(xcfc1.xring.xregen.qb)=0 v(xcfc2.xring.xregen.qb)=0

.csparam reference={vref}

.control
set num_threads=1

* seven runs: readout and cal at 1.62, 1.80 and 1.98 V at the corner's temperature, then readout at 1.80 V
* ten degrees toward the middle of 0 to 70 C, for the slope of f2/f1
* The slope comes from the readout alone: a cal window's f2/f1 moved by up to 0.23 % between runs, through the
* rings' pull on their shared gate line, and read the slope of the cal-corrected reading 10 % low at ss_0C_1v62.
set run_vdd = ( 1.62 1.62 1.80 1.80 1.98 1.98 1.80 )
set run_cal = ( 0 1 0 1 0 1 0 )
set ratios = ( )
foreach run 1 2 3 4 5 6 7
  alterparam vdd = $run_vdd[$run]
  let calv = $run_cal[$run]*$run_vdd[$run]
  alterparam calv = $&calv
  * A reset drops the pocket altermod lines and the temperature option, so they follow it.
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
  if $run = 7
    option temp = $warm_c
  end

  * read I1 and the temperature from the kicked state, as the oscillator bench does
  * A plain operating point of the rings fails at ss_0C_1v62, so the start of a short transient stands in.
  save @r.xcfc1.xdiode.rstrap[i] @r.xcfc2.xdiode.rstrap[i] v(vref2) v(temperature)
  tran 1n 2n
  let i1_pa = abs(@r.xcfc1.xdiode.rstrap[i][0])*1e12
  let i2_pa = abs(@r.xcfc2.xdiode.rstrap[i][0])*1e12
  let vref2_mv = v(vref2)[0]*1000
  let temp_c = v(temperature)[0]
  print vref2_mv i1_pa i2_pa temp_c
  if $run = 1
    * the corner's temperature, and the second one ten degrees toward 35 C
    let corner_c = temp_c
    let warm = corner_c + 10
    if corner_c > 35
      let warm = corner_c - 10
    end
    set corner_c = "$&corner_c"
    set warm_c = "$&warm"
  end

  set temp_c = "$&temp_c"

  * each ring over twenty periods from CFC1's twelfth, timed on its second capacitor
  * Both rings settle over about a dozen periods after the kick: in readout a ten-period window from the
  * fourth period read f2/f1 0.09 % under one from the twelfth at tt_27C_1v80, 1.80 V.
  * A ring period took 0.20 to 0.24 pC of its charging current at ff and ss, so 35 periods at 0.25 pC of the
  * slower ring's current, 2 x I1 or I2/2, hold the window and the second ring's start behind it.
  * The clock outputs may carry second edges; a ring's timing capacitor crosses half of VREF2 once a period.
  * The oscillator bench's steps, 1/4000 and at most 1/800 of 0.3 pC at 2 x I1, hold single periods near 0.2 %.
  save v(xcfc1.c2) v(xcfc2.c2)
  let slower_pa = 2*i1_pa
  if i2_pa/2 < slower_pa
    let slower_pa = i2_pa/2
  end
  let stop = 35*0.25e-12/(slower_pa*1e-12)
  let step = 0.3e-12/(2*i1_pa*1e-12)/4000
  let limit = 0.3e-12/(2*i1_pa*1e-12)/800
  option method=gear
  tran $&step $&stop 0 $&limit
  let half_vref2 = $&reference*47/50/2
  meas tran ring1_a when v(xcfc1.c2)=$&half_vref2 rise=12
  meas tran ring1_b when v(xcfc1.c2)=$&half_vref2 rise=32
  meas tran ring2_a when v(xcfc2.c2)=$&half_vref2 rise=1 from=$&ring1_a
  meas tran ring2_b when v(xcfc2.c2)=$&half_vref2 rise=21 from=$&ring1_a
  let ratio = (ring1_b - ring1_a)/(ring2_b - ring2_a)
  set ratios = ( $ratios $&ratio )
  echo supply: f2/f1 = $&ratio at $run_vdd[$run] V, cal $run_cal[$run], $temp_c C
end

* the reading D'/2^N, readout f2/f1 over cal f2/f1 at the same code and supply
compose ratio_all values $ratios
* A missing run's value must void the run, not shift the others.
if length(ratio_all) = 7
  let reading_low = ratio_all[0]/ratio_all[1]
  let reading_mid = ratio_all[2]/ratio_all[3]
  let reading_high = ratio_all[4]/ratio_all[5]
  let corner_c = $corner_c
  let warm_c = $warm_c
  let slope_per_c = (ratio_all[6] - ratio_all[2])/(warm_c - corner_c)
  compose readings values $&reading_low $&reading_mid $&reading_high
  let spread = vecmax(readings) - vecmin(readings)
  let sensitivity = spread/abs(slope_per_c)/0.36
  * the readout f2/f1 alone, without the cal window's share
  let readout_low = ratio_all[0]
  let readout_mid = ratio_all[2]
  let readout_high = ratio_all[4]
  compose readouts values $&readout_low $&readout_mid $&readout_high
  let readout_spread = vecmax(readouts) - vecmin(readouts)
  let readout_sensitivity = readout_spread/abs(slope_per_c)/0.36
  echo reading_low = $&reading_low
  echo reading_mid = $&reading_mid
  echo reading_high = $&reading_high
  echo slope_per_c = $&slope_per_c
  echo sensitivity_c_per_v = $&sensitivity
  echo readout_c_per_v = $&readout_sensitivity
else
  echo Error: the supply bench expects seven f2/f1 values, one a run, and got $ratios
end
.endc
.end
