* one CFC delay cell at a bench current

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.csparam supply_level={vdd}

* supplies: the lone cell and the lone output stage have their own
vsupply vdda 0 {vdd}
vcell vdda_cell 0 {vdd}
vedge vdda_edge 0 {vdd}

* bench current, I1's rough course with temperature (165 pA at 0 C, x2 every 10 C), times scale
.param scale=1
bbench vdda nref i={scale}*0.165n*exp(temper/14.2)
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmring iin nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmalone iin_alone nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VREF2 through a divider-like source impedance
vvref2 vref2_source 0 0.376
rvref2 vref2_source vref2 50meg

* whole converter at CFC1's fixed mid code, into its clock buffer
xcfc vdda 0 iin bias bias 0 0 0 0 0 vdda vref2 out cfc
xclk out 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2
cw_out out 0 5f

* lone cell on its own bias block, reset by the converter's output
* input diode of two units, so that the lone ring source carries IIN
xdiode_alone1 vdda bias_alone bias_alone cfc_unit
xdiode_alone2 vdda bias_alone bias_alone cfc_unit
rstrap_alone iin_alone bias_alone sky130_fd_pr__res_generic_m1 w=0.5 l=2
xbias_alone vdda 0 bias_alone bias_alone 0 pg_alone nb_alone cfc_bias
xfilter_alone vdda 0 vref2 vr_alone cfc_filter
xsource_alone vdda_cell pg_alone src_alone cfc_source
xcell_alone vdda_cell 0 out out_alone c_alone src_alone pg_alone nb_alone vr_alone cfc_delay
cw_alone out_alone 0 5f

* lone output stage into a buf_2, driven like a cell output
* A copy of the cell's starved second stage drives it, so that the stage's kick back onto its input
* meets the input's real impedance. The ramp lasts as long as IIN takes to move 5 fF across the supply.
bramp ramp 0 v={vdd}*(min(max((time-0.3*5f*{vdd}/({scale}*0.165n*exp(temper/14.2)))/(5f*{vdd}/({scale}*0.165n*exp(temper/14.2))),0),1)-min(max((time-4.3*5f*{vdd}/({scale}*0.165n*exp(temper/14.2)))/(5f*{vdd}/({scale}*0.165n*exp(temper/14.2))),0),1))
rramp ramp drive 1meg
xdrivestarveup du pg_alone vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriveup in_edge drive du vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivedown in_edge drive dd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivestarvedown dd nb_alone 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
cw_in_edge in_edge 0 5f
xregen_edge vdda_edge 0 in_edge out_edge pg_alone nb_alone cfc_regen
xclk_edge out_edge 0 0 vdda_edge vdda_edge clk_edge sky130_fd_sc_hd__buf_2
cw_out_edge out_edge 0 5f

* Pin the capacitors of the kicked state too (cell 1 tripped, cell 3 and the lone cell charging):
* cut off from their sources, they float and stall the operating point.
.ic v(xcfc.o1)={vdd} v(xcfc.c1)=0.45 v(xcfc.c3)=0.1 v(c_alone)=0.45

* guide the operating point to the bias levels
* The filter settles over milliseconds, longer than the pseudo-transient start of a failed operating point.
.nodeset v(bias)={vdd-0.76} v(bias_alone)={vdd-0.76} v(xcfc.nb)=0.3 v(nb_alone)=0.3 v(vref2)=0.376 v(xcfc.vr)=0.376 v(vr_alone)=0.376
.nodeset v(xcfc.xfilter.r1)=0.376 v(xcfc.xfilter.r2)=0.376 v(xcfc.xfilter.r3)=0.376 v(xcfc.xfilter.r4)=0.376 v(xcfc.xfilter.r5)=0.376 v(xcfc.xfilter.r6)=0.376 v(xcfc.xfilter.r7)=0.376 v(xcfc.xfilter.r8)=0.376 v(xcfc.xfilter.r9)=0.376 v(xcfc.xfilter.r10)=0.376 v(xcfc.xfilter.r11)=0.376 v(xcfc.xfilter.r12)=0.376 v(xcfc.xfilter.r13)=0.376 v(xcfc.xfilter.r14)=0.376
.nodeset v(xfilter_alone.r1)=0.376 v(xfilter_alone.r2)=0.376 v(xfilter_alone.r3)=0.376 v(xfilter_alone.r4)=0.376 v(xfilter_alone.r5)=0.376 v(xfilter_alone.r6)=0.376 v(xfilter_alone.r7)=0.376 v(xfilter_alone.r8)=0.376 v(xfilter_alone.r9)=0.376 v(xfilter_alone.r10)=0.376 v(xfilter_alone.r11)=0.376 v(xfilter_alone.r12)=0.376 v(xfilter_alone.r13)=0.376 v(xfilter_alone.r14)=0.376

.control
set num_threads=1
let half = supply_level/2
let low_edge = 0.1*supply_level
let high_edge = 0.9*supply_level

* zero the pocket diodes' series resistance
* The kit's rs of about 1e-10 ohm swamps every sub-nA node in double precision; without it nothing physical changes.
foreach cell xcfc.xring.xcell1 xcfc.xring.xcell2 xcfc.xring.xcell3 xcell_alone
  altermod {$cell}.xpk:diodeint rs=0
end

* read the currents from the kicked state
* A plain operating point of a ring has only metastable solutions and fails at gmin = 1e-15, so the
* currents come from a short transient, whose start holds the kicked state.
save @m.xmring.msky130_fd_pr__nfet_01v8[id] @m.xcfc.xring.xcell2.xtail.msky130_fd_pr__nfet_01v8[id] @m.xcfc.xbias.xtailref.msky130_fd_pr__nfet_01v8[id]
tran 1n 2n
let current = abs(@m.xmring.msky130_fd_pr__nfet_01v8[id][0])
set iin = "$&current"

* tail current over the ring's charging current, planned at one half
* The converter's input diode is at twice its sources' W/L, so its ring charges at IIN/2.
let ring_current = current/2
let tail_ratio = abs(@m.xcfc.xring.xcell2.xtail.msky130_fd_pr__nfet_01v8[id][0])/ring_current
let reference_ratio = abs(@m.xcfc.xbias.xtailref.msky130_fd_pr__nfet_01v8[id][0])/ring_current
print tail_ratio reference_ratio

* size the run to six periods at the ring's own input current
save v(out) v(xcfc.c2) v(xcfc.o1) v(xcfc.o2) v(xcfc.vr) v(xcfc.xring.xcell2.cs) v(out_alone) v(c_alone) i(vcell)
let stop = 6*0.4e-12/current
let step = stop/40000
let limit = stop/8000
tran $&step $&stop 0 $&limit
let current = $iin

* low level and tail headroom of ring cell 2 in its third cycle
meas tran release when v(xcfc.o1)=$&half fall=3
meas tran trip when v(xcfc.c2)=v(xcfc.vr) rise=1 from=release
meas tran high when v(xcfc.o2)=$&half rise=1 from=trip
meas tran out_low max v(xcfc.o2) from=release to=trip
meas tran tail_vds min v(xcfc.xring.xcell2.cs) from=release to=high
let cell_low_mv = out_low*1000
let tail_vds_mv = tail_vds*1000
let delay_share_pct = 100*(high-trip)/(high-release)
print cell_low_mv tail_vds_mv delay_share_pct

* charge per period
meas tran period_start when v(out)=$&half rise=2
meas tran period_end when v(out)=$&half rise=3
let iin_pa = current*1e12
let charge_per_period_fc = current*(period_end-period_start)*1e15
let f_cell_hz = 1/(period_end-period_start)
print iin_pa charge_per_period_fc f_cell_hz

* lone cell: its current while tripped, against IIN
* Take the trip after the second reset release: the lone output falls slowly under reset, and at ss its
* numerical ripple crossed half the supply upward several times there.
meas tran alone_release when v(out)=$&half fall=2
meas tran alone_trip when v(out_alone)=$&half rise=1 from=alone_release
meas tran alone_reset when v(out)=$&half rise=1 from=alone_trip
meas tran alone_low find v(out_alone) when v(c_alone)=0.3 rise=2
meas tran tripped_current avg i(vcell) from=alone_trip to=alone_reset
let cell_static_ratio = -tripped_current/current
let cell_low_alone_mv = alone_low*1000
print cell_static_ratio cell_low_alone_mv

* delay share of one cycle at IIN and 3.8 x IIN over temperature
* Reset reloads the deck, so the temperature and the pocket fix are set again after it.
* Each share is ring cell 2's decision time, from VC reaching VREF2 to its output rising, over its
* time from reset release to its output rising, both in the same third cycle.
set worst = 0
foreach celsius 0 30 60 70
  foreach scale_value 1 3.8
    alterparam scale=$scale_value
    reset
    option temp=$celsius
    foreach cell xcfc.xring.xcell1 xcfc.xring.xcell2 xcfc.xring.xcell3 xcell_alone
      altermod {$cell}.xpk:diodeint rs=0
    end
    save @m.xmring.msky130_fd_pr__nfet_01v8[id]
    tran 1n 2n
    let current = abs(@m.xmring.msky130_fd_pr__nfet_01v8[id][0])
    save v(xcfc.c2) v(xcfc.o1) v(xcfc.o2) v(xcfc.vr)
    let stop = 4.2*0.4e-12/current
    let step = stop/40000
    let limit = stop/8000
    tran $&step $&stop 0 $&limit
    let half = supply_level/2
    meas tran release when v(xcfc.o1)=$&half fall=3
    meas tran trip when v(xcfc.c2)=v(xcfc.vr) rise=1 from=release
    meas tran high when v(xcfc.o2)=$&half rise=1 from=trip
    let share = 100*(high-trip)/(high-release)
    if $scale_value = 1
      set single = "$&share"
      echo delay_share_1x_t$celsius = $&share
    else
      echo delay_share_38x_t$celsius = $&share
      let difference = abs(share - $single)
      echo delay_share_difference_t$celsius = $&difference
      if difference > $worst
        set worst = "$&difference"
      end
    end
  end
end
echo delay_share_difference_pct = $worst
.endc
.end
