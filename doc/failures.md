# Design failures

Each entry gives the failure, its cause and its fix. Figures are schematic figures from the named bench and
corner unless marked otherwise.

## Co-simulated controller counted phantom clock edges

The controller in d_cosim gave a different trim code and readout count for each transient step size, and
the readout of a 1.02 clock ratio read 57 in place of 65. The adc_bridge had separate low and high thresholds,
so a time point on a clock edge between them reached Icarus as an unknown, and 0 to x and x to 1 each count as
a rising edge. The bridges now use one threshold at half the supply, and the smoke test gives the same count
at 2 µs and 0.2 µs steps.

## Pocket diodes gave false operating points

Under signoff every bench with the core failed its operating point or came out false: a p-well node fed
through 1 MΩ from 392 mV sat at 411 mV and passed 19 nA with no supply current behind it. The kit's pocket
diode, as signoff loads it, carries a series resistance of 900e-12 Ω per unit area, about 1e-10 Ω on a
7.7 µm² pocket. That conductance of about 1e10 S sits on nodes that carry picoamperes, and double precision
cannot resolve their currents beside it. Every deck now zeroes the series resistance of each pocket diode with
`altermod` before its first analysis, which changes nothing physical (the same node then passes 1.5 fA). The
line must sit in the deck's own `.control`: in an included file it is not executed.

## Thousands of finger instances stalled the whole top

With every 1 µm finger of M1, the stack, M2 and MB2 written as its own instance (about 4,000), one run of the
whole top took 3.5 to 5.6 GB and minutes to set up, and its operating point never converged. Each device is now
one instance with nf. ngspice bins such a device by W/nf, and a 245-finger device gave the same current as 245
single fingers to five digits at 0 and 60 °C.

## Operating point failed from zero at gmin = 1e-15

With gmin at 1e-15 S, the divider and the stack have no path that guides Newton's first steps, and gmin and
source stepping both failed from zero volts. The divider taps, the stack's nodes and D2 carry nodesets at their
ideal values (k · VREF/50 and 160 mV).

## The core ran at half the plan's current and its stack pockets cost 2 °C at ss

At V_B = t25 (200 mV), 245 fingers of 1 µm carried I1 = 0.50 nA at tt, 27 °C and 54 pA at ss, 0 °C, against
the plan's 1.05 nA and 165 pA, since current per µm is lower in narrow fingers. The 16 stack pockets then took
0.36 to 1.13 % of I1 at 70 °C, and temp_error reached 2.08 °C at ss_0C_1v62 (ratio bench, schematic). The bias
moved up: V_B = t30 (240 mV), V_A = VREF (V_DS2 = 160 mV), stack gates t31 to t46, and VREF2 = t47 (376 mV).
A bare pair at V_GS = 240 mV carries 3.2 to 3.7 times the current at the same slope, so 210 fingers give
I1 = 1.38 nA at tt, 27 °C and 197 pA at ss, 0 °C. The stack pockets now take 0.15 to 0.36 % of I1 at 70 °C and
temp_error is 0.35 to 0.80 °C (ratio and divider benches at the three corners). K = I1(tt, 27 °C)/I1(ss, 0 °C)
is 7.0 at this bias (9.3 at t25), where the plan estimated 7.

## The slope of I2/I1 stays near 0.009 /°C

The kit's BSIM4 gives I2/I1 a slope near 0.0089 /°C for a bare pair at any size and corner. Three attempts
were made on the core (ratio bench, schematic):

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | V_B = t25, 245 fingers of 1 µm, top stack device 65 fingers | 0.00861 | 0.00887 | 0.00851 |
| 2 | top stack device 55 fingers | not run | 0.00903 | not run |
| 3 | V_B = t30, 210 fingers, top stack device 35 fingers | 0.00903 | 0.00912 | 0.00897 |

With the top device at about W_M1/(I2/I1) (56 of 210 fingers), V_DS1 rose from 8.03 to 8.11 mV over 0 to
70 °C and the slope fell to 0.00842, since the top device's saturated-to-linear current ratio grows with I2/I1.
At 35 fingers V_DS1 holds at 7.961 to 7.964 mV. A narrower top device raises the slope further (0.00918 at 32
fingers, tt) only by letting V_DS1 fall with temperature, which is an error of its own, so 35 fingers stays.
The slope row stays unmet at ff_70C_1v98 with 0.00897 /°C.

A junction that sinks the stack pockets' leakage from the I1 node (a pw2dn pocket and its deep n-well to the
substrate) brought temp_error to 0.05 to 0.07 °C in a trial, but lowered the slope to 0.00897 at tt and 0.00892
at ff. It is not in the design, since temp_error is met without it.
