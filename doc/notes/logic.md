# Failures met on the controller's benches and flow

## Logic bench hung after the search
The first cut of the logic bench never finished a case: vvp ran past a minute after the residual window opened. The clk1 source picked the readout period at the falling edge and then waited for the next rising edge less half the new period, which is negative once the period shrinks, so the source stopped advancing. The rising and falling edges are now scheduled from absolute times (benches/logic.py on sim/ctrl_tb.sv, run by hand).

## No figure read from the logic and reset benches
`signoff sim signoff/sultdc.toml logic --corner tt_27C_1v80` reported that no `failures = number` line was printed. The benches printed the figure with the bench's name in front (`logic.failures = 0`), and signoff adds that name itself. They now print `failures = N` and `unknown_outputs = N`.

## Planted fault logged no windows
Run by hand on a patched copy, the early-drain fault failed every case, but the testbench logged no search windows. Its read log tested the RTL's own drain condition, which the patch changes. The testbench now logs a count when the controller leaves its drain state, whatever the condition.

## Slack by corner in OpenSTA
`report_worst_slack -corner` is not known to the OpenSTA built into this OpenROAD, which takes scenes instead. flow/sta.tcl now runs once for each corner with that corner's library alone, as sign-off times one corner at a time.
