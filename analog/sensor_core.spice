* current-generator core

.subckt sensor_core VREF VDDA VSS I1 I2 VREF2

* divider
* Tap 47 (376 mV) is VREF2, above the stack gates, so that the comparator pairs keep their tails in saturation.
xdiv VREF T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40
+ T41 T42 T43 T44 T45 T46 VREF2 T48 T49 VSS VDDA divider

* STV generator on V_B = t30, stack gates t31 to t46
xstv T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 I1 VSS VDDA stv_gen

* ATV generator, V_DS2 = VREF - t30
xatv T30 VREF I2 VSS VDDA atv_gen

* pair dummies
* One dummy finger at each end of the interleaved M1/M2 row, every terminal on VSS.
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sensor_core
