* cfc relaxation-oscillator current-to-frequency converter

* mirror unit
* Every ratio of the CFC's mirrors is a count of this self-cascoded pair: the wide lower device holds the
* upper one's V_SD near 3 V_T, so a copy needs neither a cascode line nor the headroom of a stacked diode.
* The kit's pfet does not scale with width at these currents, so no mirror may use a wider device or m.
.subckt cfc_unit VDDA G D
xupper m G VDDA VDDA sky130_fd_pr__pfet_01v8 w=8.25 l=8 ad=2.39 as=2.39 pd=17.08 ps=17.08
xlower D G m VDDA sky130_fd_pr__pfet_01v8 w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08
.ends cfc_unit

* input diode of one unit
.subckt cfc_diode1 VDDA IIN BIAS
xunit1 VDDA BIAS BIAS cfc_unit
* metal strap closing the diode on the input
rstrap IIN BIAS sky130_fd_pr__res_generic_m1 w=0.5 l=2
.ends cfc_diode1

* input diode of four units
.subckt cfc_diode4 VDDA IIN BIAS
xunit1 VDDA BIAS BIAS cfc_unit
xunit2 VDDA BIAS BIAS cfc_unit
xunit3 VDDA BIAS BIAS cfc_unit
xunit4 VDDA BIAS BIAS cfc_unit
rstrap IIN BIAS sky130_fd_pr__res_generic_m1 w=0.5 l=2
.ends cfc_diode4

* bias line decoupling, gate-line select and tail reference
.subckt cfc_bias VDDA VSS BIAS BIASX CAL PG NB
* gate-line decoupling, five 30 x 30 um units, about 10 pF
* The sources' gate charge moves as each cell switches, which left 9 mV of ripple on the line for a third
* of a period. In cal both rings hang on CFC2's line, so the ripple pulled one ring's charging current at
* the other's edges. With the capacitor the line recovers in about a period and carries 2.4 mV at tt.
xdecouplebias1 BIAS VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouplebias2 BIAS VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouplebias3 BIAS VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouplebias4 BIAS VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouplebias5 BIAS VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cal inverter, static level only
xcalp CALB CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcaln CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate-line select
* Long channels keep the off gate's leakage into the nanoampere line below 1e-4 of it at 70 C.
xownn BIAS CALB PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xownp BIAS CAL PG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xothn BIASX CAL PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xothp BIASX CALB PG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail reference of one unit, half a ring's source
* A self-cascoded copy, so that the tail line follows the gate line at every corner; a plain device here
* sat 33 to 55 mV off the diode's threshold.
xref VDDA PG NB cfc_unit
* 8.5 x 16 um: master of the tails, W*L >= 130 um2
xtailref NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=16 ad=2.47 as=2.47 pd=17.58 ps=17.58
* Decouple the tail line against kicks from the starved switches, since it recovers through 1/gm of
* a sub-nanoampere diode.
xdecouple NB VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends cfc_bias

* VREF2 filter
.subckt cfc_filter VDDA VSS VREF2 VR
* Fifteen off-biased LVT pfets in series as a pseudo-resistor of about 8 GOhm at ss, 0 C and 66 MOhm at
* ff, 70 C, since the tap may carry no DC current and no kit resistor reaches a gigaohm. Its resistance
* falls with temperature as f2 rises, so the time constant stays near 20 periods of f2 at every corner.
xrfilter1 r1 VSS VREF2 r1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter2 r2 VSS r1 r2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter3 r3 VSS r2 r3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter4 r4 VSS r3 r4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter5 r5 VSS r4 r5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter6 r6 VSS r5 r6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter7 r7 VSS r6 r7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter8 r8 VSS r7 r8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter9 r9 VSS r8 r9 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter10 r10 VSS r9 r10 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter11 r11 VSS r10 r11 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter12 r12 VSS r11 r12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter13 r13 VSS r12 r13 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter14 r14 VSS r13 r14 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfilter15 VR VSS r14 VR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 30 x 30 um: about 2 pF
xcfilter VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cfc_filter

* charging source of a ring, two units
* One source is shared by the ring's three cells and steered to whichever of them charges. It never stops,
* so its gate charge stays put: a source of each cell's own, turned off and on by the switches, moved about
* 10 fC on the gate line every period, and in cal both rings share that line.
.subckt cfc_source VDDA PG SRC
xunit1 VDDA PG SRC cfc_unit
xunit2 VDDA PG SRC cfc_unit
.ends cfc_source

* delay cell
.subckt cfc_delay VDDA VSS IN OUT VC SRC PG NB VR
* The ring's source feeds this capacitor from reset release until the cell's own output rises.
xgatein s3 IN SRC VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgateout VC OUT s3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timing capacitor, 7 x 7 um: 117 fF at cap high
* The comparator and release delays act as about 70 fF more a cell, so the whole period capacitance
* at cap high stays between the trim's 646 fF floor and the f1 limit.
xcap VC VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* reset switch, long to cut its leakage at 70 C
xreset VC IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator pair in its own pocket
* 10 x 1 um LVT: carries I2/2 with 4 V_T across the tail at ff, 70 C
* Two fingers on a shared drain halve the drain junction.
xpairc XC VC CS CS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpairr DC VR CS CS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* cascodes on the pair drains, gates on the diode line
* They keep the pair's drain and gate-drain capacitance off X, so that X stays a few fF. The diode line
* sits near VDDA - 0.8 V, which leaves the pair and the tail in saturation at every corner.
xcascc X PG XC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascr D PG DC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror load, 2 x 4 um, about 2 mV of offset sigma
xmirrord D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirrorx X D VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair pocket to deep n-well, p-well on the common source
* Both pairs of two 5 um fingers in one DRC-minimum pocket, about 5.7 x 7.7 um.
xpk CS VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=44 perim=27
* tail at IIN/2, 8.5 x 16 um like its master
xtail CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=16 ad=2.47 as=2.47 pd=17.58 ps=17.58

* second stage, starved at about 4 x IIN from the gate line
* It draws current only while its output moves, so the larger share costs no static power.
xstarveup u1 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpullup u2 X u1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsplit OUT IN u2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* off-transistor load
* Wider than the pull-up so that its leakage holds OUT low at 70 C.
xoffload OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed-forward pull-down, starved at about 2 x IIN from the tail line
xforward OUT IN d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstarvedown d1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
.ends cfc_delay

* binary trim bank on cell 1
* Units of 1 x 1 um, repeated for matching. Each bit's switch grows with its bit so that the off state
* leaves the same fraction of every bit.
.subckt cfc_trim VC VSS T0 T1 T2 T3 T4
xu0a VC b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs0 b0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xu1a VC b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu1b VC b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs1 b1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xu2a VC b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu2b VC b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu2c VC b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu2d VC b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs2 b2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xu3a VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3b VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3c VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3d VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3e VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3f VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3g VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu3h VC b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs3 b3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

xu4a VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4b VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4c VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4d VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4e VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4f VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4g VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4h VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4i VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4j VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4k VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4l VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4m VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4n VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4o VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xu4p VC b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs4 b4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
.ends cfc_trim

* regenerative output stage
.subckt cfc_regen VDDA VSS IN OUT PG NB
* starving devices of the main path, about 16 x IIN each, next to S
* The input's switches sit at the rails behind them. With the switches next to S, the charge that the
* wide starving devices' drains held at the rails poured onto S while the input crossed: S fired and
* came back within 10 ns (an extra clock edge at ss), and S's swing kicked the slow input back across
* its threshold through the switches' gates (a short period at ff). Four fingers keep their drains small,
* since S now slews them, and the first inverter and the feedback pair conduct for as long as it slews.
xstarveup S PS phigh VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
xstarvedown S NB nlow VSS sky130_fd_pr__nfet_01v8 w=17 l=1 nf=4 ad=2.47 as=3.7 pd=9.16 ps=13.74
* starving devices of the feedback pair, about IIN (p) and 2 x IIN (n)
* The feedback devices must not return to the main path's starved rails: there each edge needs one rail's
* current to beat the other's, and the ratio of the two moves across corners.
xfeedup fhigh PS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeeddown flow NB VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=4 ad=2.47 as=2.47 pd=17.58 ps=17.58

* own gate line of the pull-up side, filtered from the diode line
* The wide starving device's drain swings across the supply at every edge and kicked 11 fC onto the gate
* line; a 0.42 x 8 um pfet and 2 pF hold its kicks here. Its gate is on VSS: on the tail line it sat below
* threshold at every corner (1.2 TOhm at ss, 0 C), and after a supply ramp PS stood about 100 mV off PG
* for longer than a second. The line carries no DC current, so it sits at the diode line's level.
xisolate PS VSS PG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdecouple PS VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Schmitt inverter
xschp1 pm IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschp2 phigh IN pm VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschp3 flow S pm VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschn1 nm IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschn2 nlow IN nm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xschn3 fhigh S nm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* regenerative loop: two inverters closed by a capacitor back onto S
* The first inverter is 1 um long against its crossover while S creeps up to its threshold; once the
* loop gain passes one, the capacitor kicks S through and both edges snap in nanoseconds.
xinvap QB S VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvan QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter, minimum length for a fast kick
xinvbp Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvbn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4 x 4 um feedback capacitor, about three times the rest of node S
* At 3 x 3 um the kick left S near the first inverter's threshold when O3 fell slowly through mid-supply,
* where both input paths conduct their full starved currents, and their difference pulled S back, so OUT fell,
* rose and fell again. A DC keeper on S cured that too, but stopped the kicked operating point at ss, 0 C.
xfeedback Q S sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* output driver, minimum size for fast edges into a buf_2
xdrivep OUT Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdriven OUT Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cfc_regen

* ring of three cells and its output stage
.subckt cfc_ring VDDA VSS VR T0 T1 T2 T3 T4 PG NB O1 O2 O3 C1 C2 C3 OUT
* Cell 1 is reset from the output stage's buffered edge, not from O3: its reset and feed-forward kicked O3
* back across the stage's threshold and gave a second clock edge.
xsource VDDA PG SRC cfc_source
xcell1 VDDA VSS OUT O1 C1 SRC PG NB VR cfc_delay
xtrim C1 VSS T0 T1 T2 T3 T4 cfc_trim
xcell2 VDDA VSS O1 O2 C2 SRC PG NB VR cfc_delay
xcell3 VDDA VSS O2 O3 C3 SRC PG NB VR cfc_delay

* output stage
xregen VDDA VSS O3 OUT PG NB cfc_regen

* estimated wire loads
cw_o1 O1 VSS 2f
cw_o2 O2 VSS 2f
cw_o3 O3 VSS 2f
cw_c1 C1 VSS 5f
cw_c2 C2 VSS 5f
cw_c3 C3 VSS 5f
cw_src SRC VSS 5f
.ends cfc_ring

* converter for I2
.subckt cfc VDDA VSS IIN BIAS BIASX CAL T0 T1 T2 T3 T4 VREF2 OUT
* Four units in the diode against two in the source run the ring at IIN/2, so its supply current halves.
* f2 at ff, 70 C stays under half a megahertz and f1 well above the f1_cold limit.
xdiode VDDA IIN BIAS cfc_diode4
xbias VDDA VSS BIAS BIASX CAL PG NB cfc_bias
xfilter VDDA VSS VREF2 VR cfc_filter
xring VDDA VSS VR T0 T1 T2 T3 T4 PG NB O1 O2 O3 C1 C2 C3 OUT cfc_ring
.ends cfc

* converter for I1, at four times the current gain of cfc
.subckt cfc_k4 VDDA VSS IIN BIAS BIASX CAL T0 T1 T2 T3 T4 VREF2 OUT
* One unit in the diode against two in the source run the ring at 2 x IIN, near CFC2 at I2/2 in readout.
* Its own mismatch is a gain, which the two-point trim removes.
xdiode VDDA IIN BIAS cfc_diode1
xbias VDDA VSS BIAS BIASX CAL PG NB cfc_bias
xfilter VDDA VSS VREF2 VR cfc_filter
xring VDDA VSS VR T0 T1 T2 T3 T4 PG NB O1 O2 O3 C1 C2 C3 OUT cfc_ring
.ends cfc_k4
