* f1 and f2 of the two CFCs on the current-generator core

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* core and converters
* CFC1 holds the fixed mid code and runs at four times I1, CFC2 holds the mid code, cal off.
xcore vref vdda 0 i1 i2 vref2 sensor_core
xcfc1 vdda 0 i1 bias1 bias2 0 0 0 0 0 vdda vref2 out1 cfc_k4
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
* Pin the output stages too (OUT low, S high): at ss, 0 C the operating point of the kicked state otherwise
* failed gmin and source stepping, and the transient stopped at its first time point.
.nodeset v(xcfc1.xring.xregen.s)={vdd} v(xcfc2.xring.xregen.s)={vdd} v(xcfc1.xring.xregen.qb)=0 v(xcfc2.xring.xregen.qb)=0

* guide the operating point to the bias levels
* The divider and the stack carry their own nodesets.
.nodeset v(i1)={vdd-0.92} v(i2)={vdd-0.8} v(bias1)={vdd-0.92} v(bias2)={vdd-0.8}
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
    altermod {$converter}.xring.{$cell}.xpk:diodeint rs=0
  end
end

* read I1 from the kicked state
* A plain operating point of the rings has only metastable solutions and fails at gmin = 1e-15, so the
* start of a short transient, with the divider at DC, stands in for it.
save @r.xcfc1.xdiode.rstrap[i]
tran 1n 2n
let i1_start = abs(@r.xcfc1.xdiode.rstrap[i][0])

* size the run to six start-up periods and a window of ten periods of f1
* The gate lines and I1 settle by about 2 % over the first six periods after the kick, so the window
* opens at the seventh edge. The step limit is 1/16000 of the time that 20 periods of 0.3 pC take at
* 2 x I1, about 1/600 of a period. A limit of that size with Gear integration holds the numerical
* spread of single periods near 0.2 %: at twice the limit they spread by 0.5 %, and trapezoidal
* ringing on the output stage's nanosecond edges tripped it early now and then.
option method=gear
let span = 20*0.3e-12/(2*i1_start)
let step = span/80000
let limit = span/16000

* run to 16 periods of 0.3 pC first, and to the whole span only if clk1 has not risen 18 times
* The periods measured hold 0.22 to 0.25 pC, and the short run gave 19 to 25 rises at every corner and
* temperature. Its step limit stays that of the whole span.
let stop = 16*0.3e-12/(2*i1_start)
set whole_span = "$&span"
set whole_step = "$&step"
set whole_limit = "$&limit"
save v(clk1) v(clk2) v(xcfc1.c2) v(xcfc2.c2)
tran $&step $&stop 0 $&limit
let half = supply_level/2
let clock_above = v(clk1) gt $&half
let clock_points = length(clock_above)
let clock_last = clock_points-1
let clock_before = clock_points-2
let clock_rises = floor(mean((clock_above[1,$&clock_last]-clock_above[0,$&clock_before]) gt 0.5)*clock_last+0.5)
echo clk1_rises_short_run = $&clock_rises
if clock_rises < 18
  tran $whole_step $whole_span 0 $whole_limit
  let half = supply_level/2
end

* window of ten clk1 periods from its seventh rising edge
meas tran window_start when v(clk1)=$&half rise=7
meas tran window_end when v(clk1)=$&half rise=17
let f1_hz = 10/(window_end-window_start)
echo f1_hz = $&f1_hz

* clk2 over every whole period inside the same window
meas tran clk2_first when v(clk2)=$&half rise=1 from=window_start
let above = v(clk2) gt $&half
let points = length(above)
let last = points-1
let before = points-2
let inside = (time ge window_start)*(time le window_end)
let rising = ((above[1,$&last]-above[0,$&before]) gt 0.5)*inside[1,$&last]
let clk2_edges = floor(mean(rising)*length(rising)+0.5)
let clk2_last_index = clk2_edges
meas tran clk2_last when v(clk2)=$&half rise=$&clk2_last_index from=window_start
let f2_hz = (clk2_edges-1)/(clk2_last-clk2_first)
echo f2_hz = $&f2_hz

* clock edges against ring periods
* Each ring period is one rise of cell 2's capacitor through 0.2 V. Every clock must give exactly one
* rising edge between two of them.
let total = 0
foreach converter 1 2
  let ring_above = v(xcfc{$converter}.c2) gt 0.2
  let ring_rising = ((ring_above[1,$&last]-ring_above[0,$&before]) gt 0.5)*inside[1,$&last]
  let ring_periods = floor(mean(ring_rising)*length(ring_rising)+0.5)
  meas tran ring_first when v(xcfc{$converter}.c2)=0.2 rise=1 from=window_start
  let ring_last_index = ring_periods
  meas tran ring_last when v(xcfc{$converter}.c2)=0.2 rise=$&ring_last_index from=window_start
  let clock_above = v(clk{$converter}) gt $&half
  let span = (time ge ring_first)*(time le ring_last)
  let clock_rising = ((clock_above[1,$&last]-clock_above[0,$&before]) gt 0.5)*span[1,$&last]
  let clock_edges = floor(mean(clock_rising)*length(clock_rising)+0.5)
  let extra = abs(clock_edges-(ring_periods-1))
  echo extra_edges{$converter} = $&extra
  let total = total+extra
end
echo extra_edges = $&total
.endc
.end
