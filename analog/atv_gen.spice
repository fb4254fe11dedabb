* ATV current generator

.subckt atv_gen VB VA I2 VSS VDDA

* M2, the ATV device, M1's exact size
XM2 D2 VB VSS VSS sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8

* cascode MB2, M2's size, so that V_D2 = VA - VB
* Body on its source in its own pocket: on VSS, body effect would take about 70 mV off V_D2.
XMB2 I2 VA D2 D2 sky130_fd_pr__nfet_01v8 w=210 l=1 nf=210 ad=60.9 as=60.9 pd=541.8 ps=541.8

* MB2 pocket to deep n-well
Xpk1 D2 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=530.14 perim=106.36

* start the operating point on V_D2 = VA - VB
.nodeset v(D2)=0.16
.ends atv_gen
