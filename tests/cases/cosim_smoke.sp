* sultdc controller co-simulation smoke test

* Drive clocks and power-good
vclk1 clk1 0 pulse(0 1.8 10u 1u 1u 99u 200u)
vclk2 clk2 0 pulse(0 1.8 37u 1u 1u 97.04u 196.08u)
vpgood pgood 0 pwl(0 0 1m 0 1.001m 1.8)

* Bridge into the logic
abridge_in [pgood clk2 clk1] [d_pgood d_clk2 d_clk1] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9

* Run the controller in Icarus
* The test copies the controller beside the deck, since ngspice lowercases the path it is given.
acontrol [d_pgood d_clk2 d_clk1]
+ [d_done d_sat d_res7 d_res6 d_res5 d_res4 d_res3 d_res2 d_res1 d_res0
+  d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal] controller
.model controller d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]

* Bridge back to unit levels
abridge_out
+ [d_done d_sat d_res7 d_res6 d_res5 d_res4 d_res3 d_res2 d_res1 d_res0
+  d_dout15 d_dout14 d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8
+  d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal]
+ [done sat res7 res6 res5 res4 res3 res2 res1 res0
+  dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  trim4 trim3 trim2 trim1 trim0 cal] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5

.control
set num_threads=1
save done sat cal trim4 trim3 trim2 trim1 trim0 res7 res6 res5 res4 res3 res2 res1 res0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 2u 400m

* Read the final word
let last = length(time) - 1
let trim_code = 16*trim4[last] + 8*trim3[last] + 4*trim2[last] + 2*trim1[last] + trim0[last]
let res_code = -128*res7[last] + 64*res6[last] + 32*res5[last] + 16*res4[last]
+ + 8*res3[last] + 4*res2[last] + 2*res1[last] + res0[last]
let dout_code = 32768*dout15[last] + 16384*dout14[last] + 8192*dout13[last] + 4096*dout12[last]
+ + 2048*dout11[last] + 1024*dout10[last] + 512*dout9[last] + 256*dout8[last]
+ + 128*dout7[last] + 64*dout6[last] + 32*dout5[last] + 16*dout4[last]
+ + 8*dout3[last] + 4*dout2[last] + 2*dout1[last] + dout0[last]
let done_level = done[last]
let sat_level = sat[last]
let cal_level = cal[last]
meas tran done_time when v(done)=0.5 rise=1
print trim_code res_code dout_code done_level sat_level cal_level
.endc

.end
