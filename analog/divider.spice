* 50-stage native divider

.subckt divider VREF T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 VSS VDDA

* diode-connected stages, t_k = k * VREF/50
* Native devices only: an nfet_01v8 at 8 mV carries less than its own pocket leaks at 70 C.
* W = 1 um, L = 2 um is one of the few bins of the native model.
XMD1 T1 T1 VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD2 T2 T2 T1 T1 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD3 T3 T3 T2 T2 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD4 T4 T4 T3 T3 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD5 T5 T5 T4 T4 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD6 T6 T6 T5 T5 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD7 T7 T7 T6 T6 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD8 T8 T8 T7 T7 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD9 T9 T9 T8 T8 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD10 T10 T10 T9 T9 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD11 T11 T11 T10 T10 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD12 T12 T12 T11 T11 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD13 T13 T13 T12 T12 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD14 T14 T14 T13 T13 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD15 T15 T15 T14 T14 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD16 T16 T16 T15 T15 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD17 T17 T17 T16 T16 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD18 T18 T18 T17 T17 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD19 T19 T19 T18 T18 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD20 T20 T20 T19 T19 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD21 T21 T21 T20 T20 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD22 T22 T22 T21 T21 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD23 T23 T23 T22 T22 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD24 T24 T24 T23 T23 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD25 T25 T25 T24 T24 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD26 T26 T26 T25 T25 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD27 T27 T27 T26 T26 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD28 T28 T28 T27 T27 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD29 T29 T29 T28 T28 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD30 T30 T30 T29 T29 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD31 T31 T31 T30 T30 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD32 T32 T32 T31 T31 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD33 T33 T33 T32 T32 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD34 T34 T34 T33 T33 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD35 T35 T35 T34 T34 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD36 T36 T36 T35 T35 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD37 T37 T37 T36 T36 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD38 T38 T38 T37 T37 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD39 T39 T39 T38 T38 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD40 T40 T40 T39 T39 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD41 T41 T41 T40 T40 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD42 T42 T42 T41 T41 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD43 T43 T43 T42 T42 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD44 T44 T44 T43 T43 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD45 T45 T45 T44 T44 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD46 T46 T46 T45 T45 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD47 T47 T47 T46 T46 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD48 T48 T48 T47 T47 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD49 T49 T49 T48 T48 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMD50 VREF VREF T49 T49 sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2

* pocket junctions to deep n-well
* Each stage sits in its own drawn pocket of 10.06 um2 and 13.26 um of edge, p-well on the stage's source.
Xpk1 VSS VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk2 T1 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk3 T2 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk4 T3 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk5 T4 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk6 T5 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk7 T6 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk8 T7 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk9 T8 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk10 T9 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk11 T10 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk12 T11 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk13 T12 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk14 T13 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk15 T14 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk16 T15 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk17 T16 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk18 T17 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk19 T18 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk20 T19 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk21 T20 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk22 T21 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk23 T22 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk24 T23 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk25 T24 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk26 T25 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk27 T26 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk28 T27 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk29 T28 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk30 T29 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk31 T30 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk32 T31 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk33 T32 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk34 T33 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk35 T34 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk36 T35 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk37 T36 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk38 T37 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk39 T38 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk40 T39 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk41 T40 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk42 T41 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk43 T42 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk44 T43 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk45 T44 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk46 T45 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk47 T46 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk48 T47 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk49 T48 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26
Xpk50 T49 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=10.058 perim=13.26

* start the operating point on the ideal taps
* Sub-nA stages with gmin at 1e-15 give Newton no path from zero, so every tap starts at k*VREF/50.
.nodeset v(T1)={1*0.4/50}
.nodeset v(T2)={2*0.4/50}
.nodeset v(T3)={3*0.4/50}
.nodeset v(T4)={4*0.4/50}
.nodeset v(T5)={5*0.4/50}
.nodeset v(T6)={6*0.4/50}
.nodeset v(T7)={7*0.4/50}
.nodeset v(T8)={8*0.4/50}
.nodeset v(T9)={9*0.4/50}
.nodeset v(T10)={10*0.4/50}
.nodeset v(T11)={11*0.4/50}
.nodeset v(T12)={12*0.4/50}
.nodeset v(T13)={13*0.4/50}
.nodeset v(T14)={14*0.4/50}
.nodeset v(T15)={15*0.4/50}
.nodeset v(T16)={16*0.4/50}
.nodeset v(T17)={17*0.4/50}
.nodeset v(T18)={18*0.4/50}
.nodeset v(T19)={19*0.4/50}
.nodeset v(T20)={20*0.4/50}
.nodeset v(T21)={21*0.4/50}
.nodeset v(T22)={22*0.4/50}
.nodeset v(T23)={23*0.4/50}
.nodeset v(T24)={24*0.4/50}
.nodeset v(T25)={25*0.4/50}
.nodeset v(T26)={26*0.4/50}
.nodeset v(T27)={27*0.4/50}
.nodeset v(T28)={28*0.4/50}
.nodeset v(T29)={29*0.4/50}
.nodeset v(T30)={30*0.4/50}
.nodeset v(T31)={31*0.4/50}
.nodeset v(T32)={32*0.4/50}
.nodeset v(T33)={33*0.4/50}
.nodeset v(T34)={34*0.4/50}
.nodeset v(T35)={35*0.4/50}
.nodeset v(T36)={36*0.4/50}
.nodeset v(T37)={37*0.4/50}
.nodeset v(T38)={38*0.4/50}
.nodeset v(T39)={39*0.4/50}
.nodeset v(T40)={40*0.4/50}
.nodeset v(T41)={41*0.4/50}
.nodeset v(T42)={42*0.4/50}
.nodeset v(T43)={43*0.4/50}
.nodeset v(T44)={44*0.4/50}
.nodeset v(T45)={45*0.4/50}
.nodeset v(T46)={46*0.4/50}
.nodeset v(T47)={47*0.4/50}
.nodeset v(T48)={48*0.4/50}
.nodeset v(T49)={49*0.4/50}
.ends divider
