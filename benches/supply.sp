* supply sensitivity of f2/f1

.include "analog/sultdc_analog.spice"

* run length
* The readout period at each corner sets the stop time and the step limit.
.param read_period={vdd < 1.7 ? 2.2m : vdd < 1.9 ? 320u : 40u}
.param stop_time={20*read_period}
.param step_limit={read_period/200}
* Slope of I2/I1 on the kit's models; the ratio bench gave no better figure when this bench was written
.param ratio_slope=0.0078
.csparam stop_time={stop_time}
.csparam step_limit={step_limit}
.csparam half_supply={vdd/2}
.csparam ratio_slope={ratio_slope}

* supply and reference
vsupply vdda 0 1.62
vreference reference 0 {vref}
rreference reference vref 10k

* readout mode at code 10000
rcal cal 0 1k
rtrim4 vdda trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* analog top, clocks loaded by the logic's inputs
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog
cclk1 clk1 0 5f
cclk2 clk2 0 5f

.ic v(xtop.xcfc1.c1)=0 v(xtop.xcfc2.c1)=0
.save v(clk1) v(clk2)

.control
* zero the pocket diodes' series resistance
* The kit gives each pocket junction about 1e-10 ohm in series, and its 1e10 S swamps every sub-nanoampere
* node it touches. Zero resistance changes nothing physical. It must sit in the deck's own .control.
let pocket = 1
while pocket <= 50
  altermod xtop.xcore.xdiv.xpk$&pocket:diodeint rs=0
  let pocket = pocket + 1
end
let pocket = 1
while pocket <= 16
  altermod xtop.xcore.xstv.xpk$&pocket:diodeint rs=0
  let pocket = pocket + 1
end
altermod xtop.xcore.xatv.xpk1:diodeint rs=0
altermod xtop.xcfc1.xcell1.xpk:diodeint rs=0
altermod xtop.xcfc1.xcell2.xpk:diodeint rs=0
altermod xtop.xcfc1.xcell3.xpk:diodeint rs=0
altermod xtop.xcfc2.xcell1.xpk:diodeint rs=0
altermod xtop.xcfc2.xcell2.xpk:diodeint rs=0
altermod xtop.xcfc2.xcell3.xpk:diodeint rs=0

* run at 1.62 V
alter vsupply dc = 1.62
echo supply: running at 1.62 V
tran $&step_limit $&stop_time 0 $&step_limit
meas tran clk1_a when v(clk1)=$&half_supply rise=4
meas tran clk1_b when v(clk1)=$&half_supply rise=12
meas tran clk2_a when v(clk2)=$&half_supply rise=10
meas tran clk2_b when v(clk2)=$&half_supply rise=40
let ratio = ((clk1_b - clk1_a)/8)/((clk2_b - clk2_a)/30)
set ratio_low = "$&ratio"

* run at 1.98 V
alter vsupply dc = 1.98
echo supply: running at 1.98 V
tran $&step_limit $&stop_time 0 $&step_limit
meas tran clk1_a when v(clk1)=$&half_supply rise=4
meas tran clk1_b when v(clk1)=$&half_supply rise=12
meas tran clk2_a when v(clk2)=$&half_supply rise=10
meas tran clk2_b when v(clk2)=$&half_supply rise=40
let ratio = ((clk1_b - clk1_a)/8)/((clk2_b - clk2_a)/30)
set ratio_high = "$&ratio"

* convert to degrees per volt
let ratio_low = $ratio_low
let ratio_high = $ratio_high
let sensitivity = abs(ratio_high - ratio_low)/$&ratio_slope/0.36
echo ratio_low = $&ratio_low
echo ratio_high = $&ratio_high
echo sensitivity_c_per_v = $&sensitivity
.endc
