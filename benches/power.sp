* analog power over a conversion

.include "analog/sultdc_analog.spice"

* conversion and run lengths
* START is the N = 10 controller's; each phase runs about 40 of its own clk1 periods, whose expected
* length at each corner also sets the step limit.
.param start_periods=512 step_periods=1026 settle_periods=16 readout_periods=1024
.param cal_period={vdd < 1.7 ? 450u : vdd < 1.9 ? 60u : 8u}
.param t_cal={40*cal_period}
.param t_read={40*4*cal_period}
.param step_limit={cal_period/200}
.csparam t_cal={t_cal}
.csparam t_stop={t_cal+t_read}
.csparam step_limit={step_limit}
.csparam half_supply={vdd/2}
.csparam supply={vdd}
.csparam reference={vref}
.csparam cal_weight={start_periods+6*step_periods}
.csparam read_weight={settle_periods+readout_periods}

* supply and reference
vsupply vdda 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10k

* logic levels through the controller's output impedance
vcal cal_drive 0 pwl(0 {vdd} {t_cal} {vdd} {t_cal+20n} 0)
rcal cal_drive cal 1k
rtrim4 vdda trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* analog top, clocks loaded by the logic's inputs
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog
cclk1 clk1 0 5f
cclk2 clk2 0 5f

* kick one cell of each ring
.ic v(xtop.xcfc1.c1)=0 v(xtop.xcfc2.c1)=0
.save v(clk1) v(clk2) i(vsupply) i(vreference) @r.xtop.rsense1[i] @r.xtop.rsense2[i] v(xtop.vref2)

.control
* check the operating point
op
print v(xtop.vref2) @r.xtop.rsense1[i] @r.xtop.rsense2[i]

tran $&step_limit $&t_stop 0 $&step_limit

* cal phase over 20 clk1 periods after 6
meas tran cal_a when v(clk1)=$&half_supply rise=6
meas tran cal_b when v(clk1)=$&half_supply rise=26
meas tran cal_i avg i(vsupply) from=$&cal_a to=$&cal_b
meas tran cal_iref avg i(vreference) from=$&cal_a to=$&cal_b
meas tran cal_i1 avg @r.xtop.rsense1[i] from=$&cal_a to=$&cal_b
meas tran cal_i2 avg @r.xtop.rsense2[i] from=$&cal_a to=$&cal_b
let cal_f1 = 20/(cal_b - cal_a)

* readout phase over 16 clk1 periods after 4
meas tran read_a when v(clk1)=$&half_supply rise=4 td=$&t_cal
meas tran read_b when v(clk1)=$&half_supply rise=20 td=$&t_cal
meas tran read_i avg i(vsupply) from=$&read_a to=$&read_b
meas tran read_iref avg i(vreference) from=$&read_a to=$&read_b
meas tran read_i1 avg @r.xtop.rsense1[i] from=$&read_a to=$&read_b
meas tran read_i2 avg @r.xtop.rsense2[i] from=$&read_a to=$&read_b
meas tran read_c2a when v(clk2)=$&half_supply rise=1 from=$&read_a
meas tran read_c2b when v(clk2)=$&half_supply rise=41 from=$&read_a
let read_f1 = 16/(read_b - read_a)
let read_f2 = 40/(read_c2b - read_c2a)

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
echo conversion_s = $&cal_s + $&read_s
echo avg_nw = $&avg_nw
.endc
