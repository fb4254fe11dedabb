# sultdc_ctrl slack at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# Apply the derate again, since a written SDC may drop it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup and hold slack
puts "sta corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta done"
