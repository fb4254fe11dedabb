* analog power over a conversion

.include "analog/sultdc_analog.spice"

* conversion and run lengths
* START is the N = 10 controller's. The whole top starts from its operating point with the divider at DC
* and one cell of each ring kicked; power is taken over whole ring periods in cal once the gate lines
* have settled from the kick, and in readout after CAL falls. The settle bench shows the divider's own
* settling from power-up.
.param start_periods=1536 step_periods=1026 settle_periods=16 readout_periods=1024
.param cal_period={vdd < 1.7 ? 600u : vdd < 1.9 ? 72u : 6u}
.param t_settle={6*cal_period}
.param t_cal={t_settle + 13*cal_period}
.param t_read={t_cal + 16*cal_period}
* The ring benches' step limit of 1/800 of a period, since at 1/20 the output stages fired twice on some
* edges and their crowbar charge read as power.
.param step_limit={cal_period/800}
.csparam t_settle={t_settle}
.csparam t_cal={t_cal}
.csparam t_stop={t_read}
.csparam step_limit={step_limit}
.csparam half_supply={vdd/2}
.csparam supply={vdd}
.csparam reference={vref}
.csparam cal_weight={start_periods+6*step_periods}
.csparam read_weight={settle_periods+readout_periods}

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdda 10
vreference reference 0 {vref}
rreference reference vref 10k

* logic levels through the controller's output impedance
vcal cal_drive 0 pwl(0 {vdd} {t_cal} {vdd} {t_cal+20n} 0)
rcal cal_drive cal 1k
vtrim4 trim4_drive 0 {vdd}
rtrim4 trim4_drive trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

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

* analog top, clocks loaded by the logic's inputs
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog
cclk1 clk1 0 5f
cclk2 clk2 0 5f

.save v(clk1) v(clk2) i(vsupply) i(vreference) @r.xtop.rsense1[i] @r.xtop.rsense2[i] v(xtop.vref2)
+ v(xtop.xcfc1.c1) v(xtop.xcfc2.c1) v(xtop.xcore.t30)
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

tran $&step_limit $&t_stop 0 $&step_limit
rusage all

* ring periods on each CFC's first timing capacitor
* The clock outputs may carry second edges; the capacitor crosses half of VREF2 once a period.
let ring_level = $&reference*47/50/2

* cal phase over 10 ring periods after the gate lines have settled
meas tran cal_a when v(xtop.xcfc1.c1)=$&ring_level rise=2 td=$&t_settle
meas tran cal_b when v(xtop.xcfc1.c1)=$&ring_level rise=12 td=$&t_settle
meas tran cal_i avg i(vsupply) from=$&cal_a to=$&cal_b
meas tran cal_iref avg i(vreference) from=$&cal_a to=$&cal_b
meas tran cal_i1 avg @r.xtop.rsense1[i] from=$&cal_a to=$&cal_b
meas tran cal_i2 avg @r.xtop.rsense2[i] from=$&cal_a to=$&cal_b
meas tran cal_vref2 avg v(xtop.vref2) from=$&cal_a to=$&cal_b
meas tran cal_t30_a find v(xtop.xcore.t30) at=$&cal_a
meas tran cal_t30_b find v(xtop.xcore.t30) at=$&cal_b
let cal_f1 = 10/(cal_b - cal_a)
let cal_vref2_mv = 1e3*cal_vref2
let cal_i1_pa = 1e12*cal_i1
let cal_i2_pa = 1e12*cal_i2
let cal_t30_drift_pct = 100*(cal_t30_b/cal_t30_a - 1)

* readout phase over 10 ring periods after 2
meas tran read_a when v(xtop.xcfc1.c1)=$&ring_level rise=3 td=$&t_cal
meas tran read_b when v(xtop.xcfc1.c1)=$&ring_level rise=13 td=$&t_cal
meas tran read_i avg i(vsupply) from=$&read_a to=$&read_b
meas tran read_iref avg i(vreference) from=$&read_a to=$&read_b
meas tran read_i1 avg @r.xtop.rsense1[i] from=$&read_a to=$&read_b
meas tran read_i2 avg @r.xtop.rsense2[i] from=$&read_a to=$&read_b
meas tran read_c2a when v(xtop.xcfc2.c1)=$&ring_level rise=1 from=$&read_a
meas tran read_c2b when v(xtop.xcfc2.c1)=$&ring_level rise=11 from=$&read_a
let read_f1 = 10/(read_b - read_a)
let read_f2 = 10/(read_c2b - read_c2a)

* power in each phase
let cal_nw = -1e9*($&supply*cal_i + $&reference*cal_iref)
let read_nw = -1e9*($&supply*read_i + $&reference*read_iref)

* charge per CFC period
* In cal both rings run at one period; in readout the charge is given per clk1 and per clk2 period.
let cal_charge_fc = -1e15*cal_i/cal_f1
let read_charge_clk1_fc = -1e15*read_i/read_f1
let read_charge_clk2_fc = -1e15*read_i/read_f2
let cal_supply_over_inputs = -cal_i/(cal_i1 + cal_i2)
let read_supply_over_inputs = -read_i/(read_i1 + read_i2)

* energy per clock edge
* Supply charge in 2 us around a readout clk2 edge, less the same span of the quiet time before it.
meas tran edge_rise when v(clk2)=$&half_supply rise=10 td=$&t_cal
meas tran edge_fall when v(clk2)=$&half_supply fall=10 td=$&t_cal
let rise_from = edge_rise - 0.3u
let rise_to = edge_rise + 1.7u
let rise_quiet = edge_rise - 2.3u
let fall_from = edge_fall - 0.3u
let fall_to = edge_fall + 1.7u
let fall_quiet = edge_fall - 2.3u
meas tran rise_q integ i(vsupply) from=$&rise_from to=$&rise_to
meas tran rise_base integ i(vsupply) from=$&rise_quiet to=$&rise_from
meas tran fall_q integ i(vsupply) from=$&fall_from to=$&fall_to
meas tran fall_base integ i(vsupply) from=$&fall_quiet to=$&fall_from
let edge_rise_fj = -1e15*$&supply*(rise_q - rise_base)
let edge_fall_fj = -1e15*$&supply*(fall_q - fall_base)

* weight to an N = 10 conversion
let cal_s = $&cal_weight/cal_f1
let read_s = $&read_weight/read_f1
let avg_nw = (cal_nw*cal_s + read_nw*read_s)/(cal_s + read_s)

echo cal_t30_drift_pct = $&cal_t30_drift_pct
echo cal_vref2_mv = $&cal_vref2_mv
echo cal_i1_pa = $&cal_i1_pa
echo cal_i2_pa = $&cal_i2_pa
echo cal_f1_hz = $&cal_f1
echo read_f1_hz = $&read_f1
echo read_f2_hz = $&read_f2
echo cal_nw = $&cal_nw
echo read_nw = $&read_nw
echo cal_charge_fc = $&cal_charge_fc
echo read_charge_clk1_fc = $&read_charge_clk1_fc
echo read_charge_clk2_fc = $&read_charge_clk2_fc
echo cal_supply_over_inputs = $&cal_supply_over_inputs
echo read_supply_over_inputs = $&read_supply_over_inputs
echo edge_rise_fj = $&edge_rise_fj
echo edge_fall_fj = $&edge_fall_fj
let conversion_s = cal_s + read_s
echo conversion_s = $&conversion_s
echo avg_nw = $&avg_nw
.endc
