* whole-circuit conversion from power-up

.include "analog/sultdc_analog.spice"

* conversion length
* The run goes to a fixed stop time past done, since a stop inside the co-simulation can hand it an earlier
* time point. The stop time counts the wrapper's clk1 periods (reset, START, six windows of 16 with their
* pauses and drains, then SETTLE and the 64-period readout) at each corner's cal period and readout-to-cal
* period ratio, both a few percent on the slow side of the settle bench's and this bench's own periods,
* with twelve periods to spare for reading the word after done, since each cut of the CFC moves its
* period by a few percent.
.param start_periods=16
.param cal_period={vdd < 1.7 ? 610u : vdd < 1.9 ? 75u : 7.8u}
.param read_ratio={vdd < 1.7 ? 1.10 : vdd < 1.9 ? 1.17 : 1.26}
.param good_at={4*cal_period}
.param cal_periods={2 + start_periods + 6*(16 + 6)}
.param read_periods={16 + 64 + 6}
.param stop_time={good_at + (cal_periods + read_ratio*read_periods + 12)*cal_period}
* The step limit is the ring benches' 1/800 of a period, which the truncation-error tolerance below needs
* to keep the output stages to one edge a period.
.param step_limit={cal_period/800}
.csparam half_supply={vdd/2}
.csparam stop_time={stop_time}
.csparam step_limit={step_limit}
.csparam supply={vdd}

* supply, reference and power-good
* The top starts from its operating point at the full supply, with the divider, the stack and the bias
* lines at DC and one cell of each ring kicked, instead of from a supply ramp. The divider's own settling
* from power-up takes up to 520 cal periods at ss, which the settle bench holds against the RTL's START,
* and the wrapper's START of 16 covers only the gate lines' recovery from the kick.
vsupply supply 0 {vdd}
rsupply supply vdda 10
vreference reference 0 {vref}
rreference reference vref 10k
cgood_load pgood 0 5f
vgood good 0 pwl(0 0 {good_at} 0 {good_at+100n} {vdd})
rgood good pgood 1k

* kick one cell of each ring
* The initial condition holds cell 1's output high through the starting operating point only. A plain
* operating point of the rings has only metastable solutions.
.ic v(xtop.xcfc1.o1)={vdd} v(xtop.xcfc2.o1)={vdd} v(xtop.xcfc1.c1)=0.45 v(xtop.xcfc2.c1)=0.45
+ v(xtop.xcfc1.c3)=0.1 v(xtop.xcfc2.c3)=0.1

* guide the operating point to the bias levels
.nodeset v(xtop.in1)={vdd-0.92} v(xtop.in2)={vdd-0.8} v(xtop.bias1)={vdd-0.92} v(xtop.bias2)={vdd-0.8}
.nodeset v(xtop.xcfc1.nb)=0.3 v(xtop.xcfc2.nb)=0.35 v(xtop.xcfc1.vr)=0.376 v(xtop.xcfc2.vr)=0.376 v(xtop.vref2)=0.376
.nodeset v(xtop.xcfc1.xring.xregen.s)={vdd} v(xtop.xcfc2.xring.xregen.s)={vdd}
+ v(xtop.xcfc1.xring.xregen.qb)=0 v(xtop.xcfc2.xring.xregen.qb)=0

* analog top
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog

* logic inputs
aadc [pgood clk2 clk1] [d_pgood d_clk2 d_clk1] to_logic
* One threshold for both levels, since an unknown between them reads as a clock edge in the logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

* controller in co-simulation
* The first node of each vector is its most significant bit.
acontrol [d_pgood d_clk2 d_clk1]
+ [d_done d_sat d_res7 d_res6 d_res5 d_res4 d_res3 d_res2 d_res1 d_res0
+ d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal] controller
* The logic's outputs follow its clock by 100 ns. With the default 1 ns the co-simulation truncates the
* analog step whenever its outputs change, and at done (ss_0C_1v62) that truncation failed and stepped the
* co-simulation back in time.
.model controller d_cosim simulation="ivlng" delay=100n sim_args=["$ROOT/build/cosim/ctrl_cosim.vvp"]

* logic outputs
adac [d_done d_sat d_res7 d_res6 d_res5 d_res4 d_res3 d_res2 d_res1 d_res0
+ d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal]
+ [done sat res7 res6 res5 res4 res3 res2 res1 res0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic cal_logic] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)

* controls through the logic's output impedance
rcal cal_logic cal 1k
rtrim0 trim0_logic trim0 1k
rtrim1 trim1_logic trim1 1k
rtrim2 trim2_logic trim2 1k
rtrim3 trim3_logic trim3 1k
rtrim4 trim4_logic trim4 1k

.save v(clk1) v(clk2) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(done) v(sat)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(res0) v(res1) v(res2) v(res3) v(res4) v(res5) v(res6) v(res7) @r.xtop.rsense1[i] @r.xtop.rsense2[i]

* Gear, since trapezoidal ringing on the output stages' nanosecond edges trips them early now and then
.options klu method=gear

.control
* zero the pocket diodes' series resistance
* The kit gives each pocket junction about 1e-10 ohm in series, and its 1e10 S swamps every sub-nanoampere
* node it touches. Zero resistance changes nothing physical. It must sit in the deck's own .control.
* The core is its flat extraction here, whose pockets are named xdiv_xpk1 and so on; signoff renames
* such paths only where the deck instantiates the core itself.
let pocket = 1
while pocket <= 50
  altermod xtop.xcore.xdiv_xpk$&pocket:diodeint rs=0
  let pocket = pocket + 1
end
let pocket = 1
while pocket <= 16
  altermod xtop.xcore.xstv_xpk$&pocket:diodeint rs=0
  let pocket = pocket + 1
end
altermod xtop.xcore.xatv_xpk1:diodeint rs=0
altermod xtop.xcfc1.xring.xcell1.xpk:diodeint rs=0
altermod xtop.xcfc1.xring.xcell2.xpk:diodeint rs=0
altermod xtop.xcfc1.xring.xcell3.xpk:diodeint rs=0
altermod xtop.xcfc2.xring.xcell1.xpk:diodeint rs=0
altermod xtop.xcfc2.xring.xcell2.xpk:diodeint rs=0
altermod xtop.xcfc2.xring.xcell3.xpk:diodeint rs=0

* keep the ring benches' truncation-error tolerance
* ngspice cuts trtol from 7 to 1 for the whole circuit once any XSPICE device is present, which doubled the
* steps here. The bridges and the co-simulated controller hold no analog state, so the analog part takes the
* step control of the ring benches, trtol 7 under a step limit of 1/800 of a period.
set xtrtol=7

* take the default solver at ss
* KLU's operating point of the kicked top fails at ss_0C_1v62 and falls back to a transient one, from which
* the rings crawl; the default solver converges there.
if supply < 1.7
  option sparse
end
tran $&step_limit $&stop_time 0 $&step_limit
rusage all
let last = length(time) - 1
let stop_at = time[last]
echo whole: the run ended at $&stop_at s
wrdata whole.dat v(clk1) v(clk2) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(done) v(sat)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(res0) v(res1) v(res2) v(res3) v(res4) v(res5) v(res6) v(res7) @r.xtop.rsense1[i] @r.xtop.rsense2[i]
.endc
