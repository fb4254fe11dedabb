* one CFC delay cell at a bench current

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.csparam supply_level={vdd}

* supplies: the lone cell has its own
vsupply vdda 0 {vdd}
vcell vdda_cell 0 {vdd}

* bench current, I1's rough course with temperature (165 pA at 0 C, x2 every 10 C), times scale
.param scale=1
bbench vdda nref i={scale}*0.165n*exp(temper/14.2)
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmring iin nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmalone iin_alone nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VREF2 through a divider-like source impedance
vvref2 vref2_source 0 0.352
rvref2 vref2_source vref2 50meg

* whole converter at CFC1's fixed mid code, into its clock buffer
xcfc vdda 0 iin bias bias 0 0 0 0 0 vdda vref2 out cfc
xclk out 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2
cw_out out 0 5f

* lone cell on its own bias block, reset by the converter's output
xbias_alone vdda 0 iin_alone bias_alone bias_alone 0 pg_alone nb_alone cfc_bias
xfilter_alone vdda 0 vref2 vr_alone cfc_filter
xcell_alone vdda_cell 0 out out_alone c_alone pg_alone nb_alone vr_alone cfc_delay
cw_alone out_alone 0 5f

.ic v(xcfc.o1)={vdd}

.control
set num_threads=1
let half = supply_level/2
let low_edge = 0.1*supply_level
let high_edge = 0.9*supply_level
save @bbench[i] v(out) v(xcfc.c2) v(xcfc.o2) v(xcfc.vr) v(xcfc.xcell2.cs) v(out_alone) v(c_alone) i(vcell)

* size the run to six periods at this temperature's current
op
let current = abs(@bbench[i])
print current
let stop = 6*1.0e-12/current
let step = stop/40000
let limit = stop/8000
tran $&step $&stop 0 $&limit
let current = mean(abs(@bbench[i]))

* low level and tail headroom of ring cell 2
meas tran release when v(xcfc.c2)=0.005 rise=3
meas tran trip when v(xcfc.c2)=v(xcfc.vr) rise=1 from=release
meas tran high when v(xcfc.o2)=$&half rise=1 from=trip
meas tran out_low max v(xcfc.o2) from=release to=trip
meas tran tail_vds min v(xcfc.xcell2.cs) from=release to=high
let cell_low_mv = out_low*1000
let tail_vds_mv = tail_vds*1000
let delay_share_pct = 100*(high-trip)/(trip-release)
print cell_low_mv tail_vds_mv delay_share_pct

* charge per period
meas tran period_start when v(out)=$&half rise=2
meas tran period_end when v(out)=$&half rise=3
let iin_pa = current*1e12
let charge_per_period_fc = current*(period_end-period_start)*1e15
let f_cell_hz = 1/(period_end-period_start)
print iin_pa charge_per_period_fc f_cell_hz

* lone cell: its current while tripped, against IIN
meas tran alone_trip when v(out_alone)=$&half rise=2
meas tran alone_reset when v(out)=$&half rise=1 from=alone_trip
meas tran alone_low find v(out_alone) when v(c_alone)=0.3 rise=2
meas tran tripped_current avg i(vcell) from=alone_trip to=alone_reset
let cell_static_ratio = -tripped_current/current
let cell_low_alone_mv = alone_low*1000
print cell_static_ratio cell_low_alone_mv

* output edge into buf_2
meas tran rise_start when v(out)=$&low_edge rise=3
meas tran rise_end when v(out)=$&high_edge rise=3
meas tran fall_start when v(out)=$&high_edge fall=3
meas tran fall_end when v(out)=$&low_edge fall=3
let edge_rise = rise_end-rise_start
let edge_fall = fall_end-fall_start
let edge_rise_ns = edge_rise*1e9
let edge_fall_ns = edge_fall*1e9
print edge_rise_ns edge_fall_ns

* delay share at IIN and 3.8 x IIN over temperature
foreach scale_value 1 3.8
  alterparam scale=$scale_value
  reset
  foreach celsius 0 30 60 70
    option temp=$celsius
    op
    let current = abs(@bbench[i])
    let stop = 4*1.0e-12/current
    let step = stop/40000
    let limit = stop/8000
    tran $&step $&stop 0 $&limit
    meas tran release when v(xcfc.c2)=0.005 rise=2
    meas tran trip when v(xcfc.c2)=v(xcfc.vr) rise=1 from=release
    meas tran high when v(xcfc.o2)=$&half rise=1 from=trip
    let share = 100*(high-trip)/(trip-release)
    if $scale_value = 1
      echo delay_share_1x_t$celsius = $&share
    else
      echo delay_share_38x_t$celsius = $&share
    end
  end
end
.endc
.end
