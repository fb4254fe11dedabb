* whole-circuit conversion from a supply ramp

.include "analog/sultdc_analog.spice"

* run length
* The run goes to a fixed stop time past done, since a stop inside the co-simulation can hand it an earlier
* time point. The stop time counts the controller's clk1 periods (reset, the product's START of 1536, six
* windows of 16 with their pauses and drains, then SETTLE and the 64-period readout) at each corner's cal
* period with 12 % to spare, since the divider settles during START and the rings run fast while VR climbs.
.param ramp=200u
.param good_at={2*ramp}
.param start_periods=1536
.param cal_period={vdd < 1.7 ? 600u : vdd < 1.9 ? 75u : 7.8u}
.param read_ratio=1.2
.param cal_periods={2 + start_periods + 6*(16 + 6)}
.param read_periods={16 + 64 + 6}
.param stop_time={good_at + 1.12*(cal_periods + read_ratio*read_periods + 12)*cal_period}
* The step limit is the ring benches' 1/800 of a period, which the output stages need for one edge a period.
.param step_limit={cal_period/800}
.csparam half_supply={vdd/2}
.csparam stop_time={stop_time}
.csparam step_limit={step_limit}

* supply, reference and power-good
* VDDA and V_REF rise together, and power-good follows the ramp's end by one ramp's length.
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 10
vreference reference 0 pwl(0 0 {ramp} {vref})
rreference reference vref 10k
cgood_load pgood 0 5f
vgood good 0 pwl(0 0 {good_at} 0 {good_at+100n} {vdd})
rgood good pgood 1k

* analog top
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog

* logic inputs
aadc [pgood clk2 clk1] [d_pgood d_clk2 d_clk1] to_logic
* One threshold for both levels, since an unknown between them reads as a clock edge in the logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

* controller in co-simulation, the product's START
* The first node of each vector is its most significant bit.
acontrol [d_pgood d_clk2 d_clk1]
+ [d_done d_sat d_res7 d_res6 d_res5 d_res4 d_res3 d_res2 d_res1 d_res0
+ d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal] controller
* The logic's outputs follow its clock by 100 ns, as in the whole bench, to keep the co-simulation's
* step truncation at done from stepping it back in time.
.model controller d_cosim simulation="ivlng" delay=100n sim_args=["$ROOT/build/cosim/ctrl_powerup.vvp"]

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
+ v(pgood) v(xtop.xcfc1.o2) v(xtop.xcfc2.o2) v(xtop.xcfc1.pg) v(xtop.xcfc2.pg) v(xtop.xcfc1.xring.xregen.ps) v(xtop.xcfc2.xring.xregen.ps)

* Gear, since trapezoidal ringing on the output stages' nanosecond edges trips them early now and then
.options klu method=gear

.control
* zero the pocket diodes' series resistance
* The kit gives each pocket junction about 1e-10 ohm in series, and its 1e10 S swamps every sub-nanoampere
* node it touches. Zero resistance changes nothing physical. The core is its flat extraction here.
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
* ngspice cuts trtol from 7 to 1 once any XSPICE device is present; the bridges and the controller hold
* no analog state, so the analog part keeps the ring benches' step control.
set xtrtol=7

* run from zero supply
* The operating point at zero supply is trivial, and nothing is kicked.
tran $&step_limit $&stop_time 0 $&step_limit
rusage all
let last = length(time) - 1
let stop_at = time[last]
echo powerup: the run ended at $&stop_at s

* fold the logic's buses into words
* The record runs to a few million points, so each bus is written as one column and PS as its offset from PG.
let code = 1*(v(trim0) gt half_supply) + 2*(v(trim1) gt half_supply) + 4*(v(trim2) gt half_supply) + 8*(v(trim3) gt half_supply) + 16*(v(trim4) gt half_supply)
let count = 1*(v(dout0) gt half_supply) + 2*(v(dout1) gt half_supply) + 4*(v(dout2) gt half_supply) + 8*(v(dout3) gt half_supply) + 16*(v(dout4) gt half_supply) + 32*(v(dout5) gt half_supply) + 64*(v(dout6) gt half_supply) + 128*(v(dout7) gt half_supply) + 256*(v(dout8) gt half_supply) + 512*(v(dout9) gt half_supply) + 1024*(v(dout10) gt half_supply) + 2048*(v(dout11) gt half_supply) + 4096*(v(dout12) gt half_supply) + 8192*(v(dout13) gt half_supply) + 16384*(v(dout14) gt half_supply) + 32768*(v(dout15) gt half_supply)
let residual = 1*(v(res0) gt half_supply) + 2*(v(res1) gt half_supply) + 4*(v(res2) gt half_supply) + 8*(v(res3) gt half_supply) + 16*(v(res4) gt half_supply) + 32*(v(res5) gt half_supply) + 64*(v(res6) gt half_supply) + 128*(v(res7) gt half_supply)
let ps_offset1 = v(xtop.xcfc1.xring.xregen.ps) - v(xtop.xcfc1.pg)
let ps_offset2 = v(xtop.xcfc2.xring.xregen.ps) - v(xtop.xcfc2.pg)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerup.dat v(pgood) v(clk1) v(clk2) v(xtop.xcfc1.o2) v(xtop.xcfc2.o2) v(cal) code v(done) v(sat) count residual
+ @r.xtop.rsense1[i] @r.xtop.rsense2[i] ps_offset1 ps_offset2
.endc
