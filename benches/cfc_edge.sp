* CFC output stage edges at a bench current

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

* read IIN from the kicked state
* A plain operating point of the ring fails at gmin = 1e-15, so IIN comes from a short transient.
save @m.xmring.msky130_fd_pr__nfet_01v8[id]
tran 1n 2n
let current = abs(@m.xmring.msky130_fd_pr__nfet_01v8[id][0])

* output edges into buf_2 at a 2 ns step
* The stage snaps within one step of the ring's run, so its edges are timed on the lone stage alone.
let tramp = 5e-15*supply_level/current
let stop = 10*tramp
let step = 1e-9
let limit = 2e-9
save v(out_edge) i(vedge)
tran $&step $&stop 0 $&limit
meas tran rise_start when v(out_edge)=$&low_edge rise=1
meas tran rise_end when v(out_edge)=$&high_edge rise=1
meas tran fall_start when v(out_edge)=$&high_edge fall=1
meas tran fall_end when v(out_edge)=$&low_edge fall=1
let edge_rise_ns = (rise_end-rise_start)*1e9
let edge_fall_ns = (fall_end-fall_start)*1e9
meas tran rise_charge integ i(vedge) from=rise_start-1u to=rise_end+1u
meas tran fall_charge integ i(vedge) from=fall_start-1u to=fall_end+1u
let edge_rise_charge_fc = -rise_charge*1e15
let edge_fall_charge_fc = -fall_charge*1e15
print edge_rise_ns edge_fall_ns edge_rise_charge_fc edge_fall_charge_fc


.endc
.end
