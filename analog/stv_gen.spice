* STV current generator

.subckt stv_gen VB G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 I1 VSS VDDA

* M1, the STV device at V_DS1 = dV
* 210 fingers of 1 um: narrow fingers give the steepest slope, and this width carries about 200 pA at ss, 0 C.
XM1 S1 VB VSS VSS sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8

* stack, M1's size, gate k on VB + k*dV, each body on its own source
XMS1 S2 G1 S1 S1 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS2 S3 G2 S2 S2 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS3 S4 G3 S3 S3 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS4 S5 G4 S4 S4 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS5 S6 G5 S5 S5 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS6 S7 G6 S6 S6 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS7 S8 G7 S7 S7 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS8 S9 G8 S8 S8 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS9 S10 G9 S9 S9 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS10 S11 G10 S10 S10 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS11 S12 G11 S11 S11 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS12 S13 G12 S12 S12 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS13 S14 G13 S13 S13 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS14 S15 G14 S14 S14 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
XMS15 S16 G15 S15 S15 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8
* Top device narrowed to 32 fingers, well under M1's width over I2/I1 (about 52), so that V_DS1 falls
* about 0.2 % from 0 to 70 C. The two-point trim takes that linear drift as gain, and the slope of I2/I1
* rises to 0.0091 or more at every corner. Fewer fingers raise the slope further but cost temp_error at ss,
* where the drawn stack pockets already take most of its margin.
XMS16 I1 G16 S16 S16 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56

* stack pockets to deep n-well
* Each stack device is folded into rows of at most 30 fingers in its own drawn pocket, p-well on the device's source,
* with a body tap under every pair of rows.
Xpk1 S1 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk2 S2 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk3 S3 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk4 S4 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk5 S5 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk6 S6 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk7 S7 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk8 S8 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk9 S9 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk10 S10 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk11 S11 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk12 S12 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk13 S13 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk14 S14 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk15 S15 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36
Xpk16 S16 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=91.25 perim=52.02

* start the operating point on the ideal stack nodes
* The stack's nodes carry sub-nA currents, so each starts at k*VREF/50 as the divider's taps do.
.nodeset v(S1)={1*0.4/50}
.nodeset v(S2)={2*0.4/50}
.nodeset v(S3)={3*0.4/50}
.nodeset v(S4)={4*0.4/50}
.nodeset v(S5)={5*0.4/50}
.nodeset v(S6)={6*0.4/50}
.nodeset v(S7)={7*0.4/50}
.nodeset v(S8)={8*0.4/50}
.nodeset v(S9)={9*0.4/50}
.nodeset v(S10)={10*0.4/50}
.nodeset v(S11)={11*0.4/50}
.nodeset v(S12)={12*0.4/50}
.nodeset v(S13)={13*0.4/50}
.nodeset v(S14)={14*0.4/50}
.nodeset v(S15)={15*0.4/50}
.nodeset v(S16)={16*0.4/50}
.ends stv_gen
