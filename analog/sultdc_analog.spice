* sultdc analog top

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.subckt sultdc_analog VDDA VSS VREF CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK1 CLK2

* current-generator core
xcore VREF VDDA VSS I1 I2 VREF2 sensor_core

* input current straps
* Metal straps carry I1 and I2 into the CFC inputs, so that the benches can read their currents.
rsense1 IN1 I1 sky130_fd_pr__res_generic_m1 w=0.5 l=2
rsense2 IN2 I2 sky130_fd_pr__res_generic_m1 w=0.5 l=2

* CFC1 at four times I1 in readout, on CFC2's bias in cal
xcfc1 VDDA VSS IN1 BIAS1 BIAS2 CAL_A VSS VSS VSS VSS VDDA VREF2 OUT1 cfc_k4

* CFC2 on I2, trimmed
xcfc2 VDDA VSS IN2 BIAS2 BIAS2 VSS TRIM_A0 TRIM_A1 TRIM_A2 TRIM_A3 TRIM_A4 VREF2 OUT2 cfc

* clocks to the logic
xclk1 OUT1 VSS VSS VDDA VDDA CLK1 sky130_fd_sc_hd__buf_2
xclk2 OUT2 VSS VSS VDDA VDDA CLK2 sky130_fd_sc_hd__buf_2

* controls from the logic
xcal CAL VSS VSS VDDA VDDA CAL_A sky130_fd_sc_hd__buf_1
xtrim0 TRIM0 VSS VSS VDDA VDDA TRIM_A0 sky130_fd_sc_hd__buf_1
xtrim1 TRIM1 VSS VSS VDDA VDDA TRIM_A1 sky130_fd_sc_hd__buf_1
xtrim2 TRIM2 VSS VSS VDDA VDDA TRIM_A2 sky130_fd_sc_hd__buf_1
xtrim3 TRIM3 VSS VSS VDDA VDDA TRIM_A3 sky130_fd_sc_hd__buf_1
xtrim4 TRIM4 VSS VSS VDDA VDDA TRIM_A4 sky130_fd_sc_hd__buf_1

* estimated wire loads
* The bias line between the CFCs and the shared VREF2 run across the macro, about 200 um each.
cw_bias2 BIAS2 VSS 20f
cw_vref2 VREF2 VSS 20f
cw_i1 IN1 VSS 10f
cw_i2 IN2 VSS 10f
cw_out1 OUT1 VSS 5f
cw_out2 OUT2 VSS 5f
cw_cal CAL_A VSS 10f
cw_trim0 TRIM_A0 VSS 5f
cw_trim1 TRIM_A1 VSS 5f
cw_trim2 TRIM_A2 VSS 5f
cw_trim3 TRIM_A3 VSS 5f
cw_trim4 TRIM_A4 VSS 5f
.ends sultdc_analog
