# Design failures

Each entry gives the failure, its cause and its fix.

## Co-simulated controller counted phantom clock edges

The controller in d_cosim gave a different trim code and readout count for each transient step size, and
the readout of a 1.02 clock ratio read 57 in place of 65. The adc_bridge had separate low and high thresholds,
so a time point on a clock edge between them reached Icarus as an unknown, and 0 to x and x to 1 each count as
a rising edge. The bridges now use one threshold at half the supply, and the smoke test gives the same count
at 2 µs and 0.2 µs steps.
