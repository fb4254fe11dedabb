# sultdc_ctrl power at typical

# Environment: POWER_ODB, POWER_SPEF, POWER_VCD and POWER_SCOPE (the controller's instance in the VCD)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(POWER_ODB)
read_spef $::env(POWER_SPEF)

# Run both rings at 13 kHz
create_clock -name clk1 -period 76900 [get_ports clk1]
create_clock -name clk2 -period 76900 [get_ports clk2]
set_clock_groups -asynchronous -group [get_clocks clk1] -group [get_clocks clk2]
set_propagated_clock [all_clocks]

# Take every net's activity from a gate-level run of one conversion
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation

report_power -digits 12

# Count the logic cells, the flops, the clock gates and the clock buffers by size
set counts [dict create]
foreach inst [get_cells *] {
    set master [get_property $inst ref_name]
    if {[regexp {fill|tap|decap} $master]} {
        continue
    }
    dict incr counts cells
    if {[regexp {__df|__edf} $master]} {
        dict incr counts flops
    }
    if {[regexp {clkbuf|clkinv|dlclkp} $master]} {
        dict incr counts $master
    }
}
dict for {name count} $counts {
    puts "count $name $count"
}
