* start-up of the analog top from a supply ramp

.include "analog/sultdc_analog.spice"

* run length
* VDDA and V_REF rise together over the ramp. Each comparator's reference VR then follows VREF2 through its
* filter from zero, and the rings run irregularly until VR nears VREF2. The run lasts a fixed number of each
* corner's cal periods: at tt and ff a little past the first eight clean periods, at ss the 24 ms that about
* 10 CPU minutes allow, which ends before the rings run clean there.
.param ramp=100u
.param cal_period={vdd < 1.7 ? 600u : vdd < 1.9 ? 72u : 6.25u}
.param run_periods={vdd < 1.7 ? 40 : vdd < 1.9 ? 48 : 320}
.param stop_time={ramp + run_periods*cal_period}
.param step_limit={cal_period/100}
.csparam stop_time={stop_time}
.csparam step_limit={step_limit}

* supply and reference ramps
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 10
vreference reference 0 pwl(0 0 {ramp} {vref})
rreference reference vref 10k

* cal levels through the controller's output impedance
* CAL and TRIM4 come from logic on the same supply, so they ramp with it.
vcal cal_drive 0 pwl(0 0 {ramp} {vdd})
rcal cal_drive cal 1k
vtrim4 trim4_drive 0 pwl(0 0 {ramp} {vdd})
rtrim4 trim4_drive trim4 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k

* analog top, clocks loaded by the logic's inputs
xtop vdda 0 vref cal trim0 trim1 trim2 trim3 trim4 clk1 clk2 sultdc_analog
cclk1 clk1 0 5f
cclk2 clk2 0 5f

.save v(clk1) v(clk2) v(xtop.xcfc1.o2) v(xtop.xcfc2.o2) v(xtop.xcfc1.c2) v(xtop.xcfc2.c2)
+ v(xtop.xcfc1.vr) v(xtop.xcfc2.vr) v(xtop.xcore.t30) v(vdda)
* Gear, since trapezoidal ringing on the output stages' nanosecond edges trips them early now and then
.options klu method=gear

.control
set num_threads=1

* zero the pocket diodes' series resistance
* The kit gives each pocket junction about 1e-10 ohm in series, and its 1e10 S swamps every sub-nanoampere
* node it touches. Zero resistance changes nothing physical.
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
foreach converter xcfc1 xcfc2
  foreach cell xcell1 xcell2 xcell3
    altermod xtop.{$converter}.xring.{$cell}.xpk:diodeint rs=0
  end
end

* run from zero supply
* The operating point at zero supply is trivial, and nothing is kicked.
tran $&step_limit $&stop_time 0 $&step_limit
let last = length(time) - 1
let stop_at = time[last]
echo startup: the run ended at $&stop_at s
wrdata startup.dat v(clk1) v(clk2) v(xtop.xcfc1.o2) v(xtop.xcfc2.o2) v(xtop.xcfc1.c2) v(xtop.xcfc2.c2)
+ v(xtop.xcfc1.vr) v(xtop.xcfc2.vr) v(xtop.xcore.t30) v(vdda)
.endc
.end
