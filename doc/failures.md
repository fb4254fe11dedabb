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

## The slope of I2/I1 sat just under 0.009 /°C

The kit's BSIM4 gives I2/I1 a slope near 0.0089 /°C for a bare pair at any size and corner, so the core's
slope depends on how V_DS1 moves with temperature. Four attempts were made on the core (ratio bench,
schematic, slope over 0 to 60 °C with temp_error beside it):

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | V_B = t25, 245 fingers of 1 µm, top stack device 65 fingers | 0.00861 | 0.00887 | 0.00851 |
| 2 | top stack device 55 fingers | not run | 0.00903 | not run |
| 3 | V_B = t30, 210 fingers, top stack device 35 fingers | 0.00903, 0.52 °C | 0.00912, 0.79 °C | 0.00897, 0.35 °C |
| 4 | top stack device 30 fingers | 0.00930, 0.59 °C | 0.00940, 0.85 °C | 0.00923, 0.42 °C |

With the top device at about W_M1/(I2/I1) (56 of 210 fingers), V_DS1 rose from 8.03 to 8.11 mV over 0 to
70 °C and the slope fell to 0.00842, since the top device's saturated-to-linear current ratio grows with I2/I1.
At 35 fingers V_DS1 held at 7.961 to 7.964 mV and the slope missed at ff by 0.3 %. A narrower top device lets
V_DS1 fall slightly and nearly linearly with temperature, and the slope rises by about three times that
fractional fall per degree. The two-point trim takes a linear drift as gain, so temp_error grows only by its
curvature. The fourth attempt's sweep of the top device (ratio bench at the three corners) gave:

| Top fingers | Slope, worst corner | temp_error, worst corner | V_DS1 fall, 0 to 70 °C (tt) |
|---|---|---|---|
| 35 | 0.00897 (ff) | 0.79 °C (ss) | none |
| 32 | 0.00912 (ff) | 0.83 °C (ss) | 0.20 % |
| 30 | 0.00923 (ff) | 0.85 °C (ss) | 0.38 % |
| 28 | 0.00937 (ff) | 0.88 °C (ss) | 0.57 % |
| 24 | 0.00970 (ff) | 0.95 °C (ss) | 1.08 % |

On the schematic with the plan's pocket sizes, 30 fingers held 2.6 % of margin on the slope and 15 % on
temp_error. The drawn stack pockets are larger than the plan's (530 against 387 µm², for the latch-up taps),
and on the extracted layout 30 fingers left temp_error at 0.98 °C at ss_0C_1v62 and 1.01 °C on the schematic
at the ss crossing with low passives. The top device therefore has 32 fingers. On the extracted layout (ratio
bench) it gives:

| Corner | Slope | temp_error | V_DS1 error |
|---|---|---|---|
| tt_27C_1v80 | 0.00922 /°C | 0.64 °C | 0.98 % |
| ss_0C_1v62 | 0.00932 /°C | 0.95 °C | 1.12 % |
| ff_70C_1v98 | 0.00915 /°C | 0.44 °C | 0.85 % |

Both rows hold with little margin (1.7 % on the slope at ff, 5 % on temp_error at ss). The stack pockets'
leakage, which bypasses CFC1 and grows about 1.7 times every 10 °C, sets temp_error at ss. A junction that
sinks the same current from the I1 node would remove most of it, at the cost of a deep n-well island on the
I1 node whose own junction to the substrate must be sized in with it. It is not drawn yet.

A junction that sinks the stack pockets' leakage from the I1 node (a pw2dn pocket and its deep n-well to the
substrate) brought temp_error to 0.05 to 0.07 °C in a trial, but lowered the slope to 0.00897 at tt and 0.00892
at ff. It is not in the design, since temp_error is met without it.

## The CFC input diode left no headroom for the core

A stacked cascode diode on IIN put the I1 node at 0.15 V at ss_0C_1v62, 1.62 V, too low for the stack above
M1. The input diode and every source are now a self-cascoded pair on one gate (W = 16.5 µm, L = 8 µm above
W = 16.5 µm, L = 1 µm), which holds I1 near 0.87 V at ss and 1.03 V at tt.

## The VREF2 filter's resistor was far too large

A pfet with its gate on VSS and its body on VDDA measured above 1e13 Ω, and the filtered node stayed at 0.59 V
or 0.02 V. The filter resistor is now a chain of off-biased LVT pfets with each body on its drain side. With 15
of them into about 2 pF the time constant is 13.7 ms at ss, 0.66 ms at tt and 0.12 ms at ff (scratch one-filter
deck), about 30 periods of f2 at ss but only about 9 at tt, short of the plan's many periods.

## Slow, costly output edges

The first output stage fell in 602 ns at ss_0C_1v62 and 107 ns at tt into buf_2, and an earlier one took
2.7 pC for each falling edge, because the Schmitt's feedback devices ran to the rails and the latch's first
inverter was full strength. A starved Schmitt now drives two small inverters closed by a 3 × 3 µm feedback
capacitor. On a lone stage its edges take under 1 ns and 46 to 181 fC (cfc_cell, ss and tt). Inside the rings
the stage still gives double edges about 0.3 µs apart, probably from the timing capacitor's kick through the
Schmitt's gate onto its starved input node. This is open.

## An output stuck at 837 mV at ff, 70 °C

An LVT pull-up in the second stage leaked past the off-transistor load at ff_70C_1v98, and the cell output sat
at 837 mV. The pull-up is a standard-threshold device again.

## The comparator delay does not scale with the current

The comparator takes 30 to 41 % of each ramp (cfc_cell), far from the plan's 0.5 %, and its share differs by
23 to 26 % between IIN and 3.8 × IIN at 60 and 70 °C, against a budget of 0.1 %. The pair and its mirror were
shrunk, which removed a 300 µs delay at ss, but the cause of the current dependence was not isolated. This is
open, and row cfc_delay_share_match shows it.

## A single initial condition left the rings' capacitors floating

Kicking a ring with one `.ic` on a cell output left a tripped cell's capacitor cut off from its source, and
the fallback transient operating point came out false (BIAS at VDDA, the filter not settled), or the ring ran
with two tokens. The oscillator bench now pins one consistent single-token state (cell 1 tripped at 0.45 V,
cell 3 charging at 0.1 V) and sets nodesets on the filter chains. A `reset` in a `.control` loop reloads the
deck and drops the pocket `altermod`, so the benches repeat it after each `reset`.

## Transients from an operating point do not start on the whole top

The power, supply and trim-search benches start from an operating point with kicks on the rings. On the whole
top the transient's own operating point fails gmin and source stepping, and a transient from a converged
operating point without kicks stops at 2.3 µs with a time step too small on the CAL input. A supply step of
1 µs with the divider held by `.ic` runs, but at about 210 steps per µs. Only the power-up ramp of the whole
bench, with VREF ramping beside VDDA, runs cleanly. This is open, and the three benches stay on the pending
list. A ramp of VDDA under a VREF already at DC also failed within 3 µs, probably because taps up to 0.39 V
forward-bias the pocket junctions while VDDA is near zero.

## The divider settles more slowly in the top than alone

Through the t47 tap the divider also charges both CFCs' VREF2 filters, so in the whole top t30 stays between
198 and 210 mV for about 3 ms before settling with a tail time constant of 1.22 ms (whole bench, tt_27C_1v80),
against 0.80 ms for the bare core. It comes within 0.1 % about 215 cal periods after power-good. The wrapper's
START is 256 from that run, and must still be confirmed at ss and ff in the top.

## The whole run stopped at its own breakpoint

After `stop when time > X`, `resume` stopped again at the next step, since the breakpoint stays true, and the
post script read the aborted run as finished. The bench deletes its breakpoints before it resumes and checks
the level of done.

## The whole run at ss is voided at done

At ss_0C_1v62 the whole-circuit run reached done at 286.7 ms, but at its stop on done ngspice stepped back by
about 1 ns and the co-simulation reported a time reversal, which voids the run. Removing the resume that held
the latched word for 20 µs did not help, since the reversal comes with the stop itself; the word is now read
where done rises, which gives the same figures at tt. The runs at tt and ff do not meet it. This is open.

## The one-cell bench lost all its figures when an edge was missing

At ss and ff the lone output stage of the one-cell bench did not toggle within its run, so its edge measures
found nothing, and since the bench computes on from them the whole run was void, taking the low level, tail
headroom and static current with it (they printed 13.4 mV, 251 mV and 0.06 × IIN at ss). The edge test now
has a bench of its own (cfc_edge), and cfc_cell gives its figures at tt and ff. At ss a measure of its
delay-share loop still finds no output edge and voids the run, and the lone output stage still does not toggle
both ways at ss and ff, so its drive must be sized for every corner. This is open.

## KLU failed the operating point of the core with both CFCs

With `klu` set, the operating point of the core and both CFCs in cal mode (the trim search's deck at tt,
mismatch sample 1) failed gmin and source stepping and fell back to a transient one. The same deck on the
default solver converged by dynamic gmin stepping in 1.8 s. The trim search therefore checks its operating
point on the default solver and runs only its transients under KLU, whose own operating point starts from the
ring kick and converges. KLU is set in each transient deck, not in the configuration, so that no `.noise` run
inherits it.

## Clock edges do not count ring periods

In the trim search at tt (mismatch sample 1) both clocks carried second edges about 0.3 µs after most edges, 53
extra rising edges in one sample's runs, so the clock periods gave T1/T2 of 0.90 where the rings ran within
1 %. The trim search, the supply bench and the power bench now time every ring period on the ring's first
timing capacitor, which crosses half of VREF2 once a period, and the trim search prints the extra clock edges
as a figure. The controller in the whole run still counts the clocks, as the logic will.

## Single ring periods jump by several percent

On the same runs single cal periods of CFC1 ranged from 73.5 to 80.5 µs and of CFC2 from 70.8 to 76.0 µs at one
code, so a ratio over four periods scatters by about 1 %, more than two trim steps. Around the best code T1/T2
read 1.005, 0.994, 1.005, 0.982 and 0.996 at codes 21 to 25 (tt, sample 1), not a monotonic ladder. The scatter
belongs to the CFC and is not removed by longer windows within the bench's budget. The trim search's figures
stay unmet until the rings' single periods repeat.

## The bridges to the co-simulation double the whole run's time steps

The first 2.5 ms of the whole run at tt took 19,195 time steps and 74 s of CPU. The same deck with CAL and
TRIM driven by sources through 1 kΩ, and without the bridges and the co-simulation, took 8,974 steps and 34 s.
The cost of a step was the same (3.8 ms), so the bridges and the co-simulation add steps, not work per step.
The likely cause is that each clock edge, doubled by the output stage, is an event after which the analog
time step restarts small. The whole run's step limit does not change this.

## Benches of the core and CFCs now start as the oscillator bench does

The trim search and the supply bench carried the whole top and started from an operating point with kicks,
which failed there. Both now hold the core, the two CFCs and the clock buffers alone, check the operating point
with the divider at DC, and start their transients with one cell of each ring kicked. At tt the supply bench
ran both supplies in 53 CPU s and the trim search ran a sample in 84 CPU s before its budget cuts. The power
bench, which needs the interface cells, starts the whole top from the 200 µs supply ramp with V_REF rising
beside VDDA and CAL and TRIM driven through 1 kΩ, waits 10.6 ms for the divider, and read 66.5 nW at tt in 7.3
CPU minutes (t30 moved 0.002 % across its cal window).

## The co-simulation stepped back in time at done

At ss_0C_1v62 the whole run, now run to a fixed stop time with no stop on done, still reported a time reversal
in the co-simulation at 279.605 ms, exactly where done rose. The stop was therefore not the cause. The
co-simulation truncates the analog step when the logic's outputs change more than its output delay (1 ns by
default) before the analog time point, and at done, with 17 outputs changing, that truncation failed. The
logic's outputs now follow its clock by 100 ns, which is small against the shortest cal period (about 5 µs
at ff, 70 °C). The voided run's data, read by the post script, gave a count error of 0.13, but the divider had
not settled: t30 came within 0.1 % only 403 clk1 edges after power-good (tail time constant 145 edges), while
START was 256, and the readout drifted 3.0 %, the trim order had 3 reversed pairs and the fit error was 2.0
codes. START is now 512.

With START 512 and the 100 ns output delay, the whole run at ss_0C_1v62 ran to its stop time with no time
reversal, done rose at 386.6 ms, and the count was 0.17 from 64·f2/f1 (35.7 CPU minutes). t30 came within
0.1 % 477 clk1 edges after power-good. The search windows still scatter with the CFC's period jumps: 7 reversed
pairs, a fit error of 15.2 codes and a readout drift of −0.45 %, so those three rows stay open at ss.

## The output stage's starving device shorted the tail line

In the output stage the n-side starving device had its drain on a node named `nb` and its gate on the tail
line `NB`. ngspice folds node names to lower case, so the device was a second diode beside the tail master and
took most of the reference current. This, with the plain reference device whose threshold sat 33 to 55 mV
off the input diode's, left the comparator tails at 0.06 to 0.16 × IIN. The stage's internal nodes now have
names of their own (`nlow`, `phigh`, `flow`, `fhigh`), and the tail reference is a self-cascoded copy of the
input diode at half its width. The tails run at 0.530 × IIN at tt_27C_1v80 and 0.535 × IIN at ss_0C_1v62
(cfc_cell, schematic), held by row cfc_tail_share.

## A plain operating point of a ring has no clean solution

With the cascodes and the new reference, `op` on a deck with a ring failed gmin and source stepping at
gmin = 1e-15 and fell back to a false transient operating point (IIN read 1.96 nA against 1.20 nA). A ring
in DC has only metastable solutions with every cell at its threshold. The one-cell, edge and oscillator
benches now read their currents at the start of a short transient, whose operating point holds the kicked
state given by `.ic` and converges.

## The edge bench ended before the rising edge

cfc_edge sized its run to six ramp times, and at ss and ff the lone stage's input had not yet crossed the
Schmitt's upper threshold at the stop, so the rising edge was never measured. The run now lasts ten ramp
times, and both edges into buf_2 take under 1 ns at every corner (cfc_edge, schematic): 0.17 and 0.10 ns at
tt_27C_1v80, 0.20 and 0.15 ns at ss_0C_1v62, 0.13 and 0.39 ns at ff_70C_1v98 for the rise and the fall. The
bench's 1 ns step limits how finely these are resolved.

## The comparator's decision still takes 15 to 18 % of the ramp

With the tails at IIN/2 and a cascode on each pair drain, the decision (VC at VREF2 to the cell output at
half the supply) fell from 30 to 41 % to 17.8 % at tt_27C_1v80 and 15.0 % at ss_0C_1v62 (cfc_cell, cell 2
of the ring, schematic), against a target well under 5 %. Almost all of it is in the comparator output X:
it reaches half the supply 0.1 % of the ramp before the cell output does. Two limits remain. The pair needs
about 2nV_T (some 70 mV) of overdrive to steer its whole tail, and the ramp takes 16 to 18 % of its length to
cover that, since the ramp spans only VREF2 = 376 mV. And X, about 3.5 fF, must fall some 0.5 V before the
second stage's pull-up conducts, which at IIN/2 takes about 7 % of the ramp even with the tail fully steered.
Meeting the target needs either gain ahead of X or a far smaller swing at X, not another device size. The
share's difference between IIN and 3.8 × IIN grows with temperature: 1.4, 2.3, 8.9 and 17.5 % at 0, 30, 60
and 70 °C (cfc_cell at tt), so cfc_delay_share_match stays open.

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 |
|---|---|---|---|
| 1 | second cut: mirror 2 × 4 µm, no cascode, tails at 0.06 to 0.16 × IIN | 30 to 41 % | run void |
| 2 | tails at IIN/2 from a self-cascoded half copy, LVT cascodes on the diode line, second stage at about 4 × IIN | 17.8 % | 15.0 % |

## Single periods spread with the time-step limit

On the oscillator bench at a step limit of 1/200 of a clk1 period, single periods inside a ten-period window
spread by 1 to 4 % at tt_27C_1v80. At 1/800 of a period the same run at 20 °C gave 0.57 % (clk1) and
0.21 % (clk2), so most of the spread was numerical. The bench now runs at the finer limit.

## CFC1 at four times I1

CFC1 can run at 4 × I1 in readout with its input diode at a quarter of its sources' W/L (cell `cfc_k4`,
the same ports as `cfc`), so that both rings run near one current. The oscillator bench measured both
variants at tt_27C_1v80 with the same windows and step (schematic):

| CFC1 | f2/f1 tracking error | extra clock edges | worst single-period spread | CPU |
|---|---|---|---|---|
| `cfc`, at I1 | 19.9 °C (-19.9, -16.9, +16.7 °C at 20, 40, 70 °C) | 2 (clk2 at 0 °C) | 174 % (clk2 at 0 °C), clk1 under 0.11 % | 10.6 min |
| `cfc_k4`, at 4 × I1 | 4.3 °C (-2.1, -3.2, +4.3 °C) | 0 | 1.9 % (clk1 at 70 °C) | 3.4 min |

The variant is kept because it helps the tracking row and brings the bench within its CPU budget, but the row
is still far from its 0.3 °C. With both rings within a few percent of one frequency they can pull each other.
At ss_0C_1v62 f2/f1 read 1.025 at 0 °C, clk1's single periods spread by up to 6.9 % and the tracking error
reached 44.9 °C. The lock bench has to settle how much of that is coupling.

## CFC1's quarter-size diode moves the I1 node

With CFC1 as cfc_k4, its input diode needs a larger V_SG for the same I1, so the I1 node sits about 70 mV lower
(0.97 V at tt_27C_1v80, 0.81 V at ss_0C_1v62 on the ratio bench) and the top stack device sees less V_DS. The
ratio bench now loads I1 with a copy of the quarter-size diode. temp_error reads 0.56, 0.81 and 0.40 °C and the
slope 0.00933, 0.00942 and 0.00926 /°C at tt, ss and ff (ratio bench, schematic), against 0.59, 0.85 and 0.42 °C
and 0.00930, 0.00940 and 0.00923 /°C with the full-size load.

## The drawn core: extraction and pocket measurement

Magic's netlist of the drawn core held each of its 3,817 fingers as a separate instance, and the divider bench
on it ran for ten minutes at 3 GB without an operating point. The pocket extraction (`make layout`) now merges
parallel fingers into one instance with nf, as the schematic writes them, and carries the schematic's
`.nodeset` guesses onto the flat nets. The operating point then takes a fraction of a second.

Signoff renames inner instances on the extraction (xcore.xdiv.xpk1 becomes xcore.xdiv_xpk1) in `altermod`
lines and probes, but not in `@device[id]` references, so the divider bench could not read its pocket diodes
one by one. The bench now reads the core's VDDA current, which only the pocket junctions draw, and switches the
stack and cascode junctions off with `altermod` (js and jsw at 1e-40) for the divider's share. About 14 % of the
stack junctions' current remains after that (tt, 70 °C), so leakage_pct reads high by about 0.12 % of I_D
(0.218 % against 0.095 % summed diode by diode on the schematic), which errs on the safe side of its limit.

The DRC-minimum pockets of the plan (7.7 µm² for a divider stage, 386.8 µm² for a stack device) could not be
drawn. A stage's pocket holds the native device, its body tap and 0.45 µm to the n-well, 10.06 µm² and
13.26 µm of edge. A stack device needs a body tap strip under every pair of rows (latch-up rule LU.2.1), which
gives 530.1 µm² and 106.4 µm, and 102.0 µm² for the 35-finger top device. The schematic's pocket diodes carry
these drawn sizes. At 70 °C the stack pockets take 0.28 % of I1 at tt and 0.44 % at ss (extracted layout,
divider bench), against 0.4 % in the plan's budget.

The estimated wire loads of sensor_core were removed from its schematic: signoff's LVS refuses ideal elements,
and the extraction now carries the drawn wiring (5.7 pF in all).

## The divider's settling gets its own bench

The settle bench ramps the supply and V_REF from zero over 200 µs, as the whole bench does, with the core
loaded by both CFCs' input diodes, gate-line select, VREF2 filters, cells and output stages, every cell held in
reset by its input so that no ring runs. It times t30 from power-good (1 ms) into 0.1 % of its DC level and
takes the tail time constant from the last exits of the 1 % and 0.1 % bands. A short run of the kicked rings in
cal at the untrimmed code gives the cal period, timed on CFC1's first timing capacitor. On the CFC's third cut
(CFC1 as cfc_k4) it gave, on the schematic:

| Corner | 0.1 % after power-good | Tail time constant | Cal period | 0.1 % | Six time constants | CPU |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 8.56 ms | 0.987 ms | 35.4 µs | 242 periods | 167 periods | 31 s |
| ss_0C_1v62 | 162 ms | 53.7 ms | 297 µs | 546 periods | 1083 periods | 30 s |
| ff_70C_1v98 | 0.749 ms | 0.162 ms | 2.84 µs | 263 periods | 342 periods | 24 s |

Six time constants at ss need 1083 cal periods, more than the RTL's START of 512 (and of 1024, which the
second cut's longer cal period had asked for), so the RTL's default START is now 1536 and the bench's
start_margin row holds it, with 453 periods to spare at ss. The whole top settled more slowly than this bench
at ff in its first runs (502 clk1 edges to 0.1 % and a tail of 198 edges on the second cut, against 108 and 26
periods here on the same cut). Those counts were taken on clk1, whose output stage then gave double edges, and
the running rings are left out here, so the difference is not yet explained. The whole bench keeps its own
START of 512 in the co-simulation wrapper and was not rerun on the third cut.

## Presetting the divider taps does not shorten the whole run

The plan was to start the whole run with the divider taps at k V_REF/50 by initial condition while the supply
still ramps from zero, and to cut the wrapper's START to what the bias lines need. On the settle bench at
tt_27C_1v80 the ramp kicked the preset taps up through their pockets' junctions to the deep n-well, which sit on
VDDA: t30 rose to 329 mV (37 % high) at 200 µs and was still 6 % high at power-good, against 13 % low without
the preset. The taps then relax with the divider's own tail, so the preset saves almost nothing, and the run
with the preset slowed to more than 100 CPU s for the first 10 ms against 1 s without it. The whole bench
therefore still waits for the divider with START 512, and its CPU time stays over its 20-minute share at ss
and ff.

## The trim search left the best code's neighbours unrun

The search ran a second window of codes only once, so at ss_0C_1v62 a best code that moved again left its
neighbours unrun and the sample failed. It now runs further windows until every code within two of the best
has run, which ends within the bank since each window adds a code. On the second cut both ss samples then
finished (0.22 and 0.82 %, 75 and 118 CPU s). On the third cut at ss one window of code 16 read T1/T2 0.993 and
another 1.075, so sample 2's fitted LSB came out negative and the sample fails, while sample 1 read 0.354 % at
96 CPU s. The trim runs then held a step limit of 1/25 of a period, where the oscillator bench holds 1/800 to keep
single periods near 0.2 %. At 1/800 the codes fell in order at tt and the samples met the row at every corner,
at no more CPU time (schematic, third cut, two samples a corner):

| Corner | Ratio error | Untrimmed | LSB | Steps outside 0.5 to 1.5 LSB | CPU |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.083, 0.107 % | 1.17, 0.11 % | 0.61, 0.66 % | 0, 1 | 72, 80 s |
| ss_0C_1v62 | 0.058, 0.225 % | 1.64, 0.66 % | 0.75, 0.83 % | 3, 4 | 88, 100 s |
| ff_70C_1v98 | 0.005, 0.194 % | 1.79, 0.46 % | 0.30, 0.43 % | 0, 3 | 65, 85 s |

At ss code 14 reads above code 13 in both samples, a step that the trim bank itself must explain. A sample
still costs about twice its 40 s share, since the untrimmed run and one window of five codes take 29 cal
periods.

## The supply bench failed to start at ss

The supply bench checked a DC operating point of the kicked rings at each supply. At ss_0C_1v62 on the CFC's
third cut that operating point failed gmin and source stepping at 1.62 V and the transient then stopped at its
first time point. KLU converged there on the second cut but stopped the transient at tt on the third. The
bench now starts as the oscillator bench does: I1 comes from a 2 ns transient of the kicked state, and each
supply runs sixteen periods of f1 at 1/800 of a period, timed over ten periods on each ring's second timing
capacitor. With this start the bench met its row at every corner (schematic, third cut):

| Corner | f2/f1 at 1.62 V | f2/f1 at 1.98 V | Sensitivity | CPU |
|---|---|---|---|---|
| tt_27C_1v80 | 1.0875 | 1.0819 | 1.74 °C/V | 83 s |
| ss_0C_1v62 | 1.0258 | 1.0252 | 0.19 °C/V | 85 s |
| ff_70C_1v98 | 1.2068 | 1.1961 | 3.33 °C/V | 97 s |

## The whole run costs five times more steps on the third cut

The first 2.5 ms of the whole run at tt_27C_1v80 (schematic, step limit 1/100 of the deck's cal period) took
102,329 accepted and 38,974 rejected time steps and 425 CPU s on the CFC's third cut, against 19,195 steps and
74 s on the second. That is about 1,500 steps for each cal period of 35 µs, so a whole conversion at any corner
is far beyond its 20-minute share, whatever START the wrapper holds. The deck's stop time still uses the second
cut's cal periods (430, 62 and 6 µs against 297, 35 and 2.8 µs now), so it runs past done at every corner.
At a step limit of 1/800 of the deck's cal period the same 2.5 ms took 110,587 accepted and 35,369 rejected
steps and 405 CPU s, so the step limit does not set the cost.

## The output stage fired twice on a slow input

The extra clk2 edge at ss_0C_1v62 and the short clk1 period at ff_70C_1v98 both came from the output stage,
not from the rings' cells. In the Schmitt inverter the input's switches sat next to S and the wide starving
devices sat at the rails, so each starving device's drain held a reservoir of charge at its rail. At ss, 30 °C
(oscillator run with internal nodes saved, schematic) O3 rose through mid-supply in 0.2 µs. The n-side
reservoir pulled S down through the half-open switches, the loop fired and OUT rose, and 10 ns later the
p-side reservoir pulled S back up: a 10 ns pulse on OUT that reset cell 1, then the real edge 3.4 µs later.
At ff, 0 °C cell 3's reset pulled O3 down over 1 µs, S switched and kicked O3 back up by 0.29 V through the
switches' gates, and OUT fell, rose and fell again (periods of 26 and 62 µs for one of 88 µs).

The starving devices now sit next to S and the switches at the rails. A reservoir behind a starving device
can only leave at the starved current, and S's swing no longer reaches the input through a switch's gate.
Both conditions then ran with exactly one clock edge per ring period. Smaller starving devices of 4 × 0.5 µm
(p) and 2 × 0.5 µm (n), tried first to keep S's swing off the bias lines, carried far less than their W/L
suggests at that length, and the stage took 20 µs (26 % of the period) to fire at ss, 30 °C. With the third
cut's 16 × 1 µm and 8.5 × 1 µm it fired 5.3 µs (8.5 %) after O3 at ss, 30 °C, but S's slow slew cost power.
The stage's first inverter (216 fC a period) and the feedback pull-up (111 fC, 28 nA while S slewed) conducted
for the whole slew, and the supply of the core, both CFCs and the clock buffers rose from 61.5 to 70.8 nA
(oscillator deck at tt_27C_1v80, 27 °C, ten clk1 periods, schematic). The starving devices now carry about
16 × IIN in four fingers (32 × 1 µm and 17 × 1 µm), so that their drains add little to S, and the feedback
pull-up is 1 × 4 µm. The same run then drew 62.8 nA, 1.3 nA above the third cut, and the stage fires 3.5 µs
(5.7 % of the period) after O3 at ss, 30 °C.

## Single-period spread at the start and from the integration

With the output stage repaired, single periods still spread by up to 1.8 % at ff, 0 °C. Two causes were found
(oscillator bench with saved nodes, schematic). The trapezoidal rule rang on the stage's nanosecond edges and
now and then tripped S early, which shortened one period in ten by 1.5 %; with Gear integration these jumps
went away and the period did not move (63.19 µs against 63.19 µs at ss, 30 °C). And CFC1's input current
settles by about 2 % over the first six periods after the kick, probably as its gate line takes up the
average of the kicks it receives, so a window from the fourth edge carried that drift. The oscillator and tracking benches
now integrate with Gear and open their ten-period window at the seventh clk1 edge. A step limit of 1/800 of
a period then gives spreads of 0.13 to 0.23 %, and twice that limit gives 0.36 to 0.50 %.

## f2/f1 does not yet follow I2/I1

With exactly one edge per ring period at every corner and temperature, the tracking error (f2/f1 against
I2/I1, both read as temperature after the two-point trim at 0 and 60 °C) is a smooth bow rather than the
scatter of the earlier runs. It comes from the share of each ramp that the comparator decision and the output
stage take. That share moves with current and temperature, and the currents of CFC1 (4 × I1) and CFC2 (I2)
differ by up to 13 % over 0 to 70 °C (I2/I1 from 3.87 to 4.54), so the shares do not cancel.

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | CFC1 as `cfc` at I1 | 19.9 °C | not run | not run |
| 2 | CFC1 as `cfc_k4` at 4 × I1 | 4.31 °C | 44.9 °C (extra clk2 edge) | 15.0 °C (short clk1 period) |
| 3 | output stage with its starving devices next to S at 8 × IIN, Gear, window from the seventh edge | 4.49 °C | 2.94 °C | 2.67 °C |
| 4 | starving devices at 16 × IIN in four fingers, feedback pull-up 1 × 4 µm | 4.24 °C | 2.37 °C | 3.11 °C |
| 5 | CFC1 at 2 × I1 and CFC2 at I2/2, output stage's feedback capacitor 4 × 4 µm (one edge a ring period everywhere) | 3.60 °C | 3.88 °C | 3.56 °C |

Attempts 3 to 5 are from the tracking bench (schematic CFCs; attempt 5 on the extracted core). In attempt 4 the errors at 20, 40 and 70 °C read
−1.31, −2.61 and +4.24 °C at tt, −2.33, −2.37 and +0.11 °C at ss and −0.63, −2.24 and +3.11 °C at ff. Attempt 4 is kept for its
supply current. The row stays open. A decision that
takes a fixed share of the ramp needs gain ahead of the comparator output X or a far smaller swing at X, and the
output stage's own share (8.5 to 10 % of the period, set by S slewing its feedback capacitor at 8 × IIN) has
to shrink with it.

## The cell low level at ss

Ring cell 2's output rose to 70.4 mV during its ramp at ss_0C_1v62 on the third cut. With the output stage's
starving devices moved next to S it stays at 8.0 mV at ss, 15.3 mV at tt and 19.2 mV at ff (cfc_cell,
schematic), against 50 mV. The cell itself did not change, so the level was probably disturbed by the output
stage's extra firing through cell 1, but this was not traced further.

## The kicked state failed its operating point at ss with the faster output stage

With the output stage's starving devices at 16 × IIN the operating point of the kicked state at ss_0C_1v62,
0 °C failed gmin and source stepping, and the transient stopped at its first time point. Pinning S and QB
with `.ic` failed the same way. Nodesets on S (high) and QB (low), the state of a low OUT, let true gmin
stepping converge, and the oscillator and tracking benches carry them.

## Single periods drift after the kick

Within the tracking bench's ten-period window clk1's periods do not scatter but drift in one direction:
6.038 to 6.124 µs at 70 °C and 158.42 to 158.68 µs at 0 °C (tt_27C_1v80, schematic), while clk2 stays within
0.12 to 0.39 %. CFC1's input current falls by 4.6 % over the first 13 periods at 70 °C (measured at 8 × IIN
in the output stage's first repair, where the gate line moved by 3 mV). The likely cause is that the gate line
takes up the average of the kicks from the rings' edges through the starving devices' gates, which would also
move I1 itself, but this was not isolated. A window that opens later would cost ten or more periods at
every temperature, beyond the bench's CPU budget, so row oscillator_period_spread stays open with the drift
as its cause.

## The static current at ss was measured over a whole cycle

The one-cell bench read 0.86 × IIN for the lone cell's current while tripped at ss_0C_1v62, against 0.75. Under
reset the lone cell's output falls slowly, and at ss its numerical ripple crossed half the supply upward several
times on the way down. The measure took the second upward crossing as the trip, so its window ran from a reset
through a whole ramp to the next reset and averaged the ramp's currents in. The trip is now taken as the first
rise after the second reset release. The lone cell then draws 0.593 × IIN while tripped at ss, 0.583 × IIN
at tt and 0.677 × IIN at ff (cfc_cell, schematic).

## The fourth-cut CFCs drew 117 nW

With both rings in cal at I2 and CFC1 at 4 x I1 in readout, the power bench read 116.6 nW at tt_27C_1v80
(cal 116.5 nW, supply 64.7 nA against 7.0 nA of core current), over the 100 nW limit. Each ring draws about
five times its own current (diode, charging source, tail reference, three tails and the starved stages). CFC2's
input diode is now at twice its sources' W/L and CFC1's at half, so CFC2's ring runs at I2/2 and CFC1's at
2 x I1. f2/f1 in readout is unchanged at I2/(4 I1), cal still runs both rings from CFC2's gate line, and the
power bench reads 68.7 nW (cal 70.8 nW, schematic CFCs, extracted core). f1 at ss_0C_1v62, 0 °C halves from
the 3.3 kHz that CFC1 gave at 4 x I1, still well over the 500 Hz limit.

## The power bench starts from the kicked operating point

The power bench waited for the divider to settle after a supply ramp, about 300 cal periods at tt. On the
fourth-cut CFC a ring period costs several CPU seconds, so that wait no longer fitted CI. With nodesets on the
output stages' inner nodes, the whole top now reaches an operating point from the kicked state, as the short
benches do, with the divider at DC. The power bench starts there and measures ten cal periods after six for
the gate lines and ten readout periods. The divider's own settling from power-up is the settle bench's.

## The whole-circuit run no longer fits CI

On the fourth-cut CFC the whole run costs about 6 CPU s a cal period at tt (2.5 ms took 425 CPU s on the
third cut; a 3 ms run on the fourth had not finished after 420 s). A conversion from power-up with START 512,
six 16-period windows and a 64-period readout is about 700 cal periods, over an hour a corner, against CI's
120 CPU minutes for everything. Presetting the divider by initial condition under the supply ramp failed
(t30 6 % high at power-good, through the pockets' junctions), so START could not be cut that way. The whole
bench and its own rows moved to signoff/extra/whole.toml (`make whole`), and convert_typical and
convert_corners stand open in the pending list until a cheaper ring or a start from the kicked operating
point brings the run under 20 CPU minutes a corner.

## Benches lost the pockets on the extracted core

Once sensor_core was held on its extraction, every command bench and the whole-top decks failed with
"no such device" on their altermod lines. The extraction is flat, so the schematic's xdiv.xpk1 is xdiv_xpk1,
and signoff renames such paths only in a deck that instantiates the core itself. The command benches read
the netlist that signoff supplies and name the pockets to match it, and the power and whole decks use the
flat names.

## The co-simulated controller did not run from a path with capitals

On a fresh clone under a temporary folder with capitals in its name, the smoke test read done = 0 and a count
of 0: the controller never ran, and ngspice gave no error. ngspice lowercases the deck, the file name in
d_cosim's arguments too, so the path to the compiled controller pointed nowhere. The smoke test now copies the
controller beside its deck and names it there. The whole bench still names it under $ROOT, so `make whole`
needs a project path without capitals.

## The two rings pull each other through the shared gate line

On the fourth cut the lock bench read 2.98 half LSB in cal and 4.57 in readout at tt_27C_1v80 (schematic,
five-period windows, best code 14), and each ring ran 0.91 % (CFC1) and 0.21 % (CFC2) slower beside the
other than alone. The paths were separated in copies of the bench kept for diagnosis only, at tt_27C_1v80
in cal at code 14 from four relative phases (schematic):

| Copy of the bench | T1/T2 spread | CFC1 beside against alone | CFC2 beside against alone |
|---|---|---|---|
| As built | 0.79 % | +0.91 % | +0.21 % |
| Each converter's VREF2 on its own ideal source | 0.91 % | +1.09 % | +0.21 % |
| CFC1's BIASX on a separate input diode fed by an ideal copy of I2 | 0.22 % | −0.19 % | −0.13 % |
| Both of these | 0.14 % | −0.03 % | +0.15 % |
| An ideal 10 pF from BIAS2 to VDDA | 0.16 % | +0.11 % | −0.08 % |
| An ideal 60 MΩ in series with CFC1's BIASX | 0.38 % | −0.11 % | +0.11 % |

In readout at 27 °C (f2/f1 = 1.146) the spread was 0.23 % as built and 0.25 % with split VREF2 sources, so
VREF2 and its filters carry no measurable share in either mode. The pull goes through the gate line that
both converters share in cal. Saved nodes of the as-built run show why: BIAS2 carries 8.9 mV peak to peak
(2.1 mV rms), both gate lines and both tail lines follow it, while VREF2 moves by 0.04 mV and each filtered
VR by 2.3 mV. The line drops by 4 to 5 mV whenever a cell resets and its source turns off, and recovers
through the diode's 1/gm in about 20 µs, a third of the 70 µs period. Through the sources' exponential law
that is a 10 % change of both rings' charging current, timed by one ring's edges.

Three fixes were tried in cfc_bias:

1. A pfet of 0.42 × 8 µm with its gate on the tail line in series with BIASX, about 360 MΩ at tt, so that
   CFC1's gate line filters the shared line over many periods. The floating line sat 3 mV low after the
   kicked start and relaxed over many periods (CFC1 3 % fast and drifting by 2.5 % within seven periods), which
   every short bench would read as a trim error, and its V_SG (BIAS less NB) follows VDDA, so by estimate its
   resistance would change some fifty times between 1.62 and 1.98 V. Dropped.
2. Five 30 × 30 µm MIM units (about 10 pF) from each input diode's line to VDDA. BIAS2's ripple fell to
   2.4 mV peak to peak (0.67 mV rms), the gate lines to 4.8 to 5.8 mV behind their select switches, and the
   tail lines stayed at 8.5 mV. Kept.
3. In cal, CFC1's gate line on a local diode fed by a quarter-size copy of CFC2's input current through an
   nMOS mirror, so that BIASX sees one gate. The copy came out 9 to 12 % high (its drain at 0.35 V against
   the diode's 1.0 V) and the mirror 6 to 7 % more (the reverse), 17 to 19 % at every corner, so T1/T2 in cal
   read 0.92, outside the trim range, and an error of that size would move with temperature. Dropped; it
   would need cascoded copies.

The bench itself has a floor. CFC2 alone (CFC1 stopped) from four starting states gave periods that spread
by 0.66 % as built and 0.53 % with the decoupling over five periods. The same runs at 800 and 1600 steps a
period gave the same periods within 0.1 %, so the floor is not numerical: a lone ring's single periods
follow a pattern of four to five periods, ± 0.6 %, whose place depends on the kicked state. Over nine periods
the floor falls to 0.25 %, about 0.9 half LSB at tt and still above the row's 0.5, so the bench now holds nine-period windows
and runs CFC2 alone from each phase's own starting state, and lock_phase reads T1/T2 beside each other over
T1/T2 of the same starting states alone. The raw spread and the lone spread are printed beside it.
With the decoupling and nine-period windows, CFC1 (always started from the same state) still moved by 0.13 %
with CFC2's phase, and CFC2's period beside against alone by 0.4 % over the four phases, so coupling remains.
Its source is the kick itself: the charge that each source's gate takes up and gives back as the cell's
series switches turn it on and off, and the wide starving devices on the gate line in the output stage.
Cutting it there belongs to the cell and the output stage, for example by keeping each source conducting
and steering its current away from the capacitor, so that its gate charge stays put.

With the decoupling and the paired bench, lock_phase reads 2.14 half LSB at tt_27C_1v80 and 2.94 at
ff_70C_1v98 in cal, and 0.66 and 0.44 in readout (schematic, doc/results/lock.md). The pull beside against
alone is −0.09 and −0.10 % at tt, within a quarter LSB, and −0.23 and −0.17 % at ff, twice a quarter LSB.
The decoupling adds no static current. Both rows stay open after the three recorded attempts.

## KLU stalled the lock bench at ss

At ss_0C_1v62 the lock bench's first transient (the untrimmed code, eleven expected periods) had not finished
after 5 CPU minutes, where the same deck at tt takes about 25 s. The same deck without `.options klu` finished
in 23 s at ss with 6056 time points. The lock bench now drops KLU from its transients at every corner. The
trim search writes the same decks with KLU, which may explain its ss samples that ran into their time limit.

## An extra clk1 edge at tt, 20 °C

The extra clk1 edge on the tracking bench at tt_27C_1v80, 20 °C came from the output stage on a falling O3,
not from the ring's cells. A copy of the bench at 20 °C alone, with the extracted core and the stage's nodes
saved, repeated it in the seventh period: cell 3's reset pulled O3 down through mid-supply over about a
microsecond, and while O3 sat near 1 V both of the Schmitt inverter's input paths conducted their full
starved currents. The stage fired with S at only 0.74 V, the feedback capacitor's kick left S close to the
first inverter's threshold, and the small difference of the two starved currents pulled S back across it
0.34 µs later. OUT fell, rose and fell again, so clk1 gave periods of 32.3 and 85.8 µs in place of one of
118 µs, and clk2 did the same once (29.5 and 75.7 µs). The same copy with the schematic core gave single
edges, which is why only the CI run on the extracted core showed it.

A starved keeper that held S on the side it had just taken, at about 4 × IIN each way, gave one edge a
ring period in the same copy, but the kicked operating point of the tracking bench and the supply bench then
failed gmin and source stepping at ss_0C_1v62, 0 °C, and both transients stopped at their first time point.
The keeper makes the stage a latch at DC, and a nodeset on S no longer guided Newton to one state. The keeper
was removed. The stage's feedback capacitor grew from 3 × 3 to 4 × 4 µm, about three times the rest of node
S, so that the kick lands S further from the first inverter's threshold and only DC paths that were there
before remain. With it the tracking bench gave one clock edge a ring period at every temperature at
tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98, the supply bench started again at ss_0C_1v62, and cfc_edge still
switches both ways (rise 0.19, 0.30 and 0.15 ns, fall 0.61, 0.19 and 0.43 ns at tt, ss and ff). The period at
tt, 20 °C rose from 111.5 to 113.5 µs, since S slews more slowly onto the larger capacitor before the stage
fires, and the supply current of the oscillator bench at tt_27C_1v80, 27 °C (core, both CFCs and the clock
buffers over ten clk1 periods) rose from 39.1 to 41.3 nA, and at ff_70C_1v98 from 406 to 423 nA. The
power bench at tt_27C_1v80 rose far more, from 68.7 to 88.4 nW (still under the specification's 100 nW),
with the charge of a clk1 period in readout up from 2.93 to 3.82 pC against about 0.18 pC more on the
oscillator bench. That difference is not traced yet.

## The decision still takes 16 to 19 % of the cycle (third attempt)

A copy of cfc_cell's first run with cell 2's nodes and device currents saved (tt_27C_1v80, schematic, the
cell as landed) split the decision of 17.8 % into three parts, each counted from VC crossing VREF2 as a share
of the cycle from reset release.

| Part | Share | What holds it |
|---|---|---|
| X stays at the rail | 0 to 6 % | While VC is low the X side of the pair is cut off and its cascode's source floats up. The pair's rising current must first pull that node down, so the cascode's current lags the pair's by about C·nV_T/I: at VC = VREF2 the pair's X side carries 175 pA and its cascode 1.7 pA. X leaves the rail only once the cascode's current passes the mirror's (about 185 pA), at 25 mV above VREF2 |
| X slews | 6 to 14 % | X falls about 0.4 V on 100 to 250 pA of net current before the pull-up conducts |
| Second stage | 14 to 17.8 % | The pull-up's starved current lifts OUT to half the supply |

Variants of cell 2 on the same run gave the shares below. None comes near 5 %, and the cell is kept as landed.

| Variant | Decision share |
|---|---|
| as landed | 17.8 % |
| pull-up as an LVT pfet of 0.42 × 0.35 µm, to cut X's swing | ring failed: the pull-up's leakage lifted each cell's output before its capacitor charged |
| mirror of 1 × 2 µm, to cut the mirror gate's lag | 16.3 %, with the mirror's offset sigma at about 4 mV in place of 2 mV |
| an NMOS from X to the cascode's source, switched by OUT, for regeneration | 18.6 % |
| a 10 GΩ test resistor from the X-side cascode's source to the other side's (not a kit part), to stop that node floating | 17.3 % |
| pair of 5 × 0.5 µm in place of 10 × 1 µm | 18.7 % |

The decision is set by the comparator's structure, not by a device size. Both sides of the pair would have to
keep conducting through the ramp, or a preamplifier would have to come ahead of X, and either costs static
current beyond the tripped cell's 0.75 × IIN. Rows cfc_decision_share and cfc_delay_share_match stay open.

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | second cut: mirror 2 × 4 µm, no cascode, tails at 0.06 to 0.16 × IIN | 30 to 41 % | run void | not run |
| 2 | tails at IIN/2 from a self-cascoded half copy, LVT cascodes on the diode line, second stage at about 4 × IIN | 18.9 % | 16.0 % | 27.0 % |
| 3 | the variants above, best a 1 × 2 µm mirror | 16.3 % | not run | not run |

The fifth cut, with the cell as landed and the larger feedback capacitor in the output stage, reads 17.8, 15.2
and 24.5 % at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98 on the same first run of cfc_cell.

## f2/f1 after the clean edges

With one clock edge a ring period at every corner and temperature, the tracking bench (schematic CFCs,
extracted core) gave the figures below. The extra edge had hidden the tracking error at tt, which is now of
the same size as at the other corners.

| Corner | Tracking error at 20, 40 and 70 °C | Worst | Worst single-period spread |
|---|---|---|---|
| tt_27C_1v80 | −1.97, −3.23, +3.60 °C | 3.60 °C | 0.36 % (clk2, 70 °C) |
| ss_0C_1v62 | −2.65, −3.88, +3.78 °C | 3.88 °C | 0.48 % (clk2, 60 °C) |
| ff_70C_1v98 | −1.36, −2.66, +3.56 °C | 3.56 °C | 0.53 % (clk2, 70 °C) |

The error is the same smooth bow at every corner, which points at the comparator decision (see the third
attempt above) rather than at the edges. Rows f2f1_tracking and oscillator_period_spread stay open.

## Simulation cost of the ring benches

A copy of the oscillator bench was measured with ngspice's own counters (`rusage all`, accepted time points
over the clk1 periods run) at each corner and its own temperature, on the CFCs as landed and on the present
ones, with the extracted core.

| Corner | CFCs | clk1 periods run | Accepted steps a period | Rejected steps in all | CPU s a period | CPU s in all |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | as landed | 27.4 | 924 | 5281 | 2.75 | 75.4 |
| ss_0C_1v62 | as landed | 24.4 | 967 | 3999 | 2.80 | 68.4 |
| ff_70C_1v98 | as landed | 32.1 | 835 | 5906 | 2.50 | 80.1 |
| tt_27C_1v80 | present | 21.5 | 933 | 3868 | 2.64 | 57.0 |
| ss_0C_1v62 | present | 19.2 | 986 | 3062 | 2.78 | 53.4 |
| ff_70C_1v98 | present | 25.2 | 843 | 4339 | 2.58 | 64.9 |

A copy of the tracking bench at tt, 20 °C with every accepted time point written out showed where the steps
go. Of 25,140 steps over 27.3 clk1 periods, 54 % ran at the step limit (1/16000 of the span, about 1/600 of a
period), 27 % fell in the output stages' edges of both rings (about 64 steps an edge, as the step falls from the
limit to as little as 7 ps and grows back), and 13 % in the cells' outputs and comparator nodes. About 73 % of
the CPU is device evaluation over 1,653 equations, so each step costs the whole circuit, core included.

The step limit sets the count of steps but not the CPU. At four times the limit the same copy took 32 % fewer
steps and 2 % more CPU, and f1 moved by 0.26 %, f2/f1 by
0.11 % and the single-period spread doubled (0.70 and 0.72 % against 0.34 and 0.25 %). Tightening the
truncation error (trtol = 1) at four times the limit held the figures (f1 within 0.04 %, f2/f1 within 0.03 %)
but took 36,662 steps and 138 CPU s against 81.8. The limit therefore stays. What was cut is the length of
the run: the benches ran 24 to 27 periods where 18 suffice, since the stop assumed 0.3 pC a period and the
periods hold 0.22 to 0.25 pC. They now run 16 periods of 0.3 pC first, and the whole span only if clk1 has
risen fewer than 18 times (19 to 25 rises in every run so far). The tracking bench then took 4.3, 3.9 and
4.8 CPU min at tt, ss and ff, against 5.1, 4.5 and 5.7 in the last CI run.
## Trim and settle runs crawled from a transient operating point

In CI five of the ten trim samples at ss_0C_1v62 and the settle bench at ss ran past their time limits. The
transients of the core and both CFCs run under KLU, and at ss (mismatch sample 2, and the settle bench's
nominal run) KLU's operating point of the kicked rings fails gmin and source stepping and falls back to a
transient one. That start left a divider tap at 1.05 V and two cells of one ring tripped, and the run took 3
minutes 52 s of CPU without finishing the untrimmed window's 6.6 periods. The benches saw the fallback only
in the log of a finished run. They now read ngspice's messages as it runs, stop it at the fallback and run the
same deck again on the other solver. The default solver converges where KLU fails (sample 2 and the settle
bench at ss), and KLU converges the operating-point check of sample 3 at ss, which fails on the default solver.
Sample 2 at ss then gave its figures in 121 CPU s, about half again a KLU sample's cost, and the settle bench
at ss took 28 CPU s.

## The trim bench's first run was sized for another CFC

The untrimmed run's length came from a period charge of 0.34 pC taken on an earlier CFC at ss, while the
present rings need 0.198 to 0.217 pC (tt and ss, from the bench's own periods at CFC2's ring current). The
first run therefore held 10.7 real periods at tt and 9.7 at ss in place of 6.2, at a step limit 1.7 times
coarser than the later runs. The estimate is now taken by corner, a few percent on the slow side. The first
window of codes was placed with a design step of 0.4 %, while the fitted steps are 0.59 to 0.78 %, so a best
code of 18 was searched around 20 and a third run was needed. The step is now also taken by corner.

| Corner | Before, samples 1 and 2 | After, samples 1 to 3 | Ratio error after, samples 1 to 3 |
|---|---|---|---|
| tt_27C_1v80 | 99, 113 s | 89, 102, 90 s | 0.149, 0.214, 0.044 % |
| ss_0C_1v62 | samples 2 and 3 past 8 minutes in CI | 77, 121, 77 s | 0.192, 0.018, 0.049 % |
| ff_70C_1v98 | | 74, 102, 99 s | 0.225, 0.102, 0.050 % |

Samples 2 and 3 at ss ran their transients and their operating-point check on the other solver. The
"after" figures come from the bench run outside signoff with signoff's headers and netlists for each seed.

A sample still costs about twice its 40 s share. Its windows cannot be shortened: the first full ring period
after a code change still moves by up to 0.15 %, and a step limit of 1/400 of a period in place of 1/800 saved
only 20 % while moving the ratios by up to 0.07 % (ss, sample 1). Each ring period costs about 2.6 CPU s at
1/800 (1,070 accepted steps, 3.7 Newton iterations a step, about 70 % of it in device evaluation), and
six windows of 4.2 periods with two start-up periods a run need about 30 periods. Note also that the same code
reads up to 1.1 % apart in two runs (tt, sample 1, code 20: 0.98764 and 0.99851), since each ring's period moves
with the other ring's state and ring 1 settles over about three periods after the kick, so the trim figures
move with the order in which the codes are run.

## The whole run back in CI

The whole run from a supply ramp spent most of its steps before power-good. The ramp pushes the divider taps
up through the pockets' junctions to the deep n-well (t30 at 325 mV, 35 % high, 0.1 ms into the run at
tt_27C_1v80), so the rings start at periods of 1 to 15 µs and only reach their 70 µs cal period near 1 ms.
The first 1.5 ms took 88,386 accepted and 37,547 rejected steps and 340 CPU s, and the divider then needs
hundreds of cal periods of START. The bench now starts the top as the power bench does, from its operating point
at the full supply with the divider, the stack and the bias lines at DC and one cell of each ring kicked, and
raises power-good four cal periods later. The wrapper's START only covers the gate lines' recovery from the
kick (ring 1 settles within about three periods), and the settle bench holds the RTL's START against the
divider's settling from power-up. The same 1.5 ms then took 25,584 accepted and 10,753 rejected steps and
89 CPU s (4.2 s a cal period).

What else sets the cost was measured on that 1.5 ms at tt:

| Change | Accepted, rejected steps | CPU |
|---|---|---|
| As run: bridges, co-simulation, step limit 1/100 of a cal period | 25,584, 10,753 | 89 s |
| Step limit 1/800 of a cal period | 32,034, 8,440 | 92 s |
| Co-simulation output delay 1 ns in place of 100 ns | 26,017, 10,948 | 90 s |
| Bridge delays 100 ns in place of 1 ns | 25,584, 10,753 | 87 s |
| No bridges or co-simulation (CAL and TRIM from sources) | 11,401, 4,678 | 53 s |

The bridges and the co-simulation still double the steps, and neither delay moves that, so the cost of a cal
period stays near 4 CPU s. The stop time is now computed from each corner's cal period and readout-to-cal
ratio, a few percent on the slow side of the measured ones, with four periods to spare after done.

At ss_0C_1v62 KLU's operating point of the kicked top failed and fell back to a transient one, as in the trim
bench, so the deck switches to the default solver at that corner before its transient, where true gmin
stepping converges.

The whole runs then converted at every corner (schematic CFCs, extracted core, controller in co-simulation):

| Corner | Wrapper START | Count error | Trim code | Trim order, fit | Ratio against 0.25 I2/I1 | Done | CPU |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 32 | 0.08 | 7 | 0 pairs, 0.59 codes | +15.4 % | 18.3 ms | 18.9 min |
| tt_27C_1v80 | 16 | 0.15 | 7 | 0 pairs, 0.44 codes | +15.3 % | 17.2 ms | 18.0 min |
| ss_0C_1v62 | 16 | 0.51 | 11 | 2 pairs, 3.19 codes | +15.4 % | 139.3 ms | 21.3 min (default solver) |
| ss_0C_1v62, tighter stop | 16 | 0.16 | 7 | 0 pairs, 0.28 codes | +21.3 % | 138.7 ms | 21.1 min (default solver) |
| ff_70C_1v98 | 32 | 0.64 | 3 | 0 pairs, 0.69 codes | +17.0 % | 1.67 ms | 19.6 min |
| ff_70C_1v98 | 16 | 0.12 | 6 | 0 pairs, 0.55 codes | +15.3 % | 1.58 ms | 17.4 min |

The ss run costs more than its 20 minutes because the default solver is about a fifth slower than KLU, and its
stop time lay 12 ms (21 periods) past done. The stop-time constants now follow the measured cal periods (574,
69.8 and 6.17 µs) and readout-to-cal ratios (1.087, 1.136 and about 1.17) more closely. These constants must
be measured again whenever the CFC changes its periods, or done will fall after the stop. The two ss runs differ
only in their stop time, yet the search chose codes 11 and 7. A different stop time changes the solver's
step sequence, and the rings' period jumps within a 16-period window are as large as several trim steps, so
the whole run's search rows move from run to run while the count stays within a count of 64 f2/f1. The readout f2/f1
stands 15 to 17 % above a quarter of I2/I1 at every corner, of which the 16-period search leaves 4.4 to 5.9 %
in cal. The rest is the difference between CFC1 on its own input diode at 2 x I1 in readout and on CFC2's bias
in cal, which the two-point trim takes as gain only if it holds over temperature (f2f1_tracking).

## The oscillator bench did not start at ss with low passives

At ss_0C_1v62_rc_low the DC operating point of the oscillator bench's kicked state failed dynamic gmin, true
gmin and source stepping, and ngspice's transient operating point left the divider taps near 1.38 V. The
bench read I1 from that state, sized its step from it, and its main transient stopped at the first time point
with the time step too small on a divider pocket diode.

The nodesets were not the cause. The core's nodesets lie within 1e-4 of the solved taps, and the failure came
and went with changes far below any physical effect. The first transient's operating point was repeated on
signoff's own deck and start-up file at ss_0C_1v62_rc_low, over 16 supplies within 0.8 µV of 1.62 V and 16
temperatures within 16 mK of 0 °C:

| Core nodesets | Failed, supply steps | Failed, temperature steps |
|---|---|---|
| As drawn (taps and stack at k·V_REF/50) | 3 of 16 | 0 of 16 |
| Taps alone | 3 of 16 | not run |
| Stack alone | 0 of 16 | 1 of 16 |
| Same values written as decimals | 1 of 16 | not run |
| As drawn, with gshunt = 1e-15 | 0 of 16 | 0 of 16 |

Even the last digit of a nodeset moved the outcome, so no choice of nodesets can be shown to fix it. The
likely cause is the last gmin step, which leaves nodes that carry only femtoamperes (between off devices)
with almost no conductance to the rest of the matrix. The failing node was not traced. A shunt of 1e-15 S from every node to ground, the size
of gmin, converged every case above and the six corner combinations of tt, ss and ff with low and high
passives. At 1.6 V it adds 1.6 fA a node, which is 1e-5 of I1 at ss, 0 °C. With it the ratio and divider
benches (schematic core) gave the same figures to five digits at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98,
and the oscillator bench at ss_0C_1v62_rc_low moved by 0.04 % in f1 and 0.10 % in f2 against a run without it
that happened to converge. The CFC crossings configuration now sets gshunt = 1e-15, and the oscillator bench
starts there (f1 = 1,988 Hz, no extra clock edge, 59 CPU s). The main configuration does not set it yet, so
its benches can still meet the same failure by chance. The settle bench at ss_0C_1v62 (schematic core) is one
of them: without the shunt its cal run's operating point failed under KLU and was run again on the other
solver, and with it KLU converged at once, with the settling time and the tail time constant 0.2 and 0.3 %
apart (161.9 and 162.3 ms, 53.6 and 53.7 ms).

## The rings start slowly and irregularly from a supply ramp

The start-up bench (whole analog top from a 100 µs ramp, schematic) shows the rings starting at every corner,
but not cleanly at first. Each comparator's reference VR follows VREF2 through its filter from zero, so for a
while the cells trip on small capacitor voltages, two pulses travel round a ring, and periods jump between
one and four times a base value. In that phase some ring periods held more than one clock edge: 7 extra edges in 7
periods at ff_70C_1v98 (between 1.2 and 1.8 ms) and 6 in 4 periods at ss_0C_1v62 (between 11.8 and 16.5 ms). At tt_27C_1v80 none was seen.
At ss VR was still at a quarter of VREF2 after 24 ms, and the rings had not reached clean periods when the
run ended at the bench's 10 CPU-minute share. The filter and the rings are the CFC's, so the cure (a
start-up path that precharges VR, or a controller that ignores edges until VR has settled) lies there. The
controller's START, 0.9 s at ss, is much longer than the start, but no run has shown it clean at ss yet.
## XSPICE devices cut the whole run's truncation tolerance

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as one XSPICE device is in it (its log says
"Reducing trtol to 1 for xspice 'A' devices"). The whole bench carries the clock bridges, the co-simulated
controller and the output bridges, so its transistors ran under a truncation tolerance seven times tighter than
in every ring bench. That, not the bridges' events, doubled its steps. Copies of the bench over the first 0.8 ms at
tt_27C_1v80 showed it (ngspice's own counters):

| Copy of the bench | Accepted, rejected steps | Transient CPU |
|---|---|---|
| As run (trtol forced to 1) | 12,256, 4,845 | 39.6 s |
| Only CAL and TRIM bridged to the analog side | 12,256, 4,845 | 38.9 s |
| Output bridges' edges 1 ns in place of 20 ns | 12,544, 4,957 | 40.3 s |
| CAL and TRIM through d_to_real and real_to_v in place of dac_bridge | 12,196, 4,827 | 38.0 s |
| No output bridges, CAL and TRIM from sources | 7,732, 2,936 | 25.5 s |
| No bridges or co-simulation | 5,933, 2,234 | 24.1 s |
| As run with `set xtrtol=7` | 6,413, 2,489 | 28.7 s |

Note that the copies without the output bridges also held CAL high from the start, so part of their saving is the
circuit's own and not the solver's. The control variable `xtrtol` gives the tolerance back. At the whole run's
old step limit of 1/100 of a cal period, trtol 7 let the output stages fire twice: the tt run counted 12 short clock
periods and failed four search rows, and the ss run lost every search window to extra edges (cal match 47.9 %).
At the ring benches' step limit of 1/800 of a period the edges came out clean. The whole run now takes
`set xtrtol=7` and 1/800 of a cal period.

| Corner | Step control | Transient CPU | Accepted, rejected steps | Short clock periods | Count error | Trim code | Search rows |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | trtol 1, 1/100 (before) | 16.2 min | 296,425, 119,505 | 6 on clk2 | 0.89 | 18 | order, step, fit, drift missed |
| tt_27C_1v80 | trtol 7, 1/100 | not kept | not kept | 12 | 0.40 | 16 | order, step, fit, drift missed |
| tt_27C_1v80 | trtol 7, 1/800 | 11.8 min | 278,984, 41,023 | 0 | 0.81 | 7 | all met but ratio against current |
| ss_0C_1v62 | trtol 7, 1/100 | 15.0 min | 144,218, 53,167 | over 250 | 0.82 | 15 | order, step, fit, cal match, drift missed |
| ss_0C_1v62 | trtol 1, 1/100 (before, default solver) | 21.1 min | | | 0.16 | 7 | order and fit missed in another run |
| ss_0C_1v62 | trtol 7, 1/800 (default solver) | 14.2 min | 272,066, 37,581 | 0 | 0.05 | 7 | all met but ratio against current |
| ff_70C_1v98 | trtol 1, 1/100 (before) | 17.4 min | | | 0.12 | 6 | all met but ratio against current |
| ff_70C_1v98 | trtol 7, 1/800 | 11.3 min | 268,386, 33,428 | 0 | 0.64 | 3 | all met but ratio against current |

The tt run before the change already counted extra clk2 edges (a 21 µs and a 55 µs period in place of one
of 76 µs, three times), so the whole run's search rows on the fifth cut had been read through double edges.
All of these runs are schematic CFCs and the extracted core, with the controller in co-simulation.
The "before" rows at ss and ff are the earlier runs recorded above, whose CPU came from the process and not
from ngspice's counters. With the new step control the three corners cost 37.3 CPU minutes in all, against 56.5,
and the readout f2/f1 stands 15.2, 17.9 and 17.0 % above a quarter of I2/I1 (whole_ratio_vs_current).

## CI over its 120 CPU minutes

The searches ran some windows twice. The trim search ran code 16 alone for its first guess and then again
inside the window of codes around that guess, and the lock bench's search did the same with nine-period
windows. Both now keep the untrimmed window and run the other codes only. On mismatch samples 1 to 3 at
tt_27C_1v80 (cfc_trim, schematic CFCs, extracted core) this gave:

| Sample | Best code, before and after | Ratio error, before and after | Fitted step, before and after | Flat steps, before and after | CPU, before and after |
|---|---|---|---|---|---|
| 1 | 17, 17 | 0.087, 0.083 % | 0.564, 0.546 % | 0, 1 | 89.1, 79.9 s |
| 2 | 15, 15 | 0.153, 0.153 % | 0.571, 0.576 % | 0, 1 | 73.6, 63.5 s |
| 3 | 17, 17 | 0.173, 0.109 % | 0.442, 0.469 % | 0, 0 | 73.4, 64.5 s |

CPU here is the bench's own figure for its ngspice processes; ngspice's counters give 76.7, 60.7 and 61.8 s
after. Code 16 now reads from the untrimmed run, which starts from the kick, instead of from a run in which
it follows code 15. The two readings differ by 0.07 to 0.18 % (1.00198 against 1.00336 in sample 1), about a
third of a step. That is the order effect that the trim note above describes, and it is why a count step next
to code 16 can now fall outside half to 1.5 LSB. The ratio at the best code moved by less than 0.07 %.

The lock bench as merged stopped at its first guess, since the trim search's guess had gained the design step
as an argument. It now passes the bench's step, and it takes KLU again at tt and ff, where its recorded runs
used it. Only ss_0C_1v62 stays on the default solver.

Each bench's CPU is given below in minutes. "Counters" is ngspice's own transient time summed over the
bench's runs (`rusage all`), "process" the CPU time of the ngspice processes, and "recorded" a figure from an
earlier run in these notes.

| Bench | Corner | Before | After | Source of the after figure |
|---|---|---|---|---|
| whole | tt_27C_1v80 | 16.2 (counters) | 11.8 | counters |
| whole | ss_0C_1v62 | 21.1 (recorded) | 14.2 | counters |
| whole | ff_70C_1v98 | 17.4 (recorded) | 11.3 | counters |
| lock | tt_27C_1v80 | 13.9 (recorded, KLU); as merged it stopped | 12.7 | counters, 37 runs (13.1 by process) |
| cfc_trim, 10 samples | tt_27C_1v80 | 13.0 (samples 1 to 3 at 78.7 s) | 11.5 | process, samples 1 to 3 at 69.3 s |
| cfc_trim, 10 samples | ss_0C_1v62 | 15.3 (recorded, 77 to 121 s) | about 13.5 | estimate at the tt saving |
| cfc_trim, 10 samples | ff_70C_1v98 | 15.3 (recorded, 74 to 102 s) | about 13.5 | estimate at the tt saving |
| tracking | tt, ss, ff | 4.3, 3.9, 4.8 (recorded) | unchanged | |
| power | tt_27C_1v80 | 7.3 (recorded on an earlier cut) | 1.4 | counters, deck unchanged but for the counters (85.97 nW) |
| oscillator | tt, ss, ff | | 1.0, 0.9, 1.1 | wall time of single-thread runs, deck unchanged |
| supply | tt, ss | | 1.7, 1.6 | wall time of single-thread runs, deck unchanged |
| all other benches and configurations, oscillator and supply included | | about 23 (last CI run) | unchanged | |

The estimate for CI is about 126 CPU minutes against 120, down from about 160: cfc_trim 38.5, whole 37.3, lock 13.1,
tracking 13, power 1.4 and about 23 for the rest. The ring benches cost 1.7 to 2.6 CPU s a ring period at the step control that
their figures need, and the lock bench runs 16 paired runs of eleven periods in each mode, so it cannot reach a
few minutes without fewer or shorter runs, which would change what lock_phase and lock_pull measure.
## The power bench's rise with the larger feedback capacitor

The power bench at tt_27C_1v80 read 86.0 nW on the fifth cut as merged (cal 86.5 nW, readout 82.6 nW, 3.72 pC a
clk1 period in readout; schematic CFCs, extracted core). A copy of the bench with the output stage's feedback
capacitor back at 3 x 3 um read 70.5 nW, so the capacitor accounts for the rise. A one-ring copy (cfc at 5.67 nA
from an ideal current source, tt, 27 °C, kept for diagnosis only) split the supply charge by block: the output
stage drew 0.51 pC a period with the 4 x 4 um capacitor and 0.41 pC with 3 x 3 um, of 1.65 and 1.54 pC for the
whole converter. Most of the stage's charge flows in the few microseconds before OUT rises. While O3 climbs
through mid-supply both input paths of the Schmitt inverter conduct their starved currents, which are of the
same size, and S only moves on their difference, so the larger capacitor lengthens that crowbar.

That is 0.1 pC a ring period, as the oscillator bench showed, and not the 0.3 pC that the power bench lost. The
rest comes from the power bench's step limit of 1/20 of a cal period (3.6 µs at tt). A copy with every time
point written out showed second clock edges 1 to 4 µs after a first one (clk1 at 918 to 924 µs, clk2 at 991 to
995 µs and six more), and at 1.632 ms one clk2 edge drew 10 µA for 0.6 µs, 6.6 pC, through its buf_2 while
OUT2 sat at mid-supply over steps of 30 to 320 ns. The same deck at 1/400 of a cal period gave one rising edge
a period on both clocks, no such event, and 75.3 nW on the sixth cut against 78.3 nW at the bench's own limit.
The bench's edge figures follow the same steps: in two copies run without signoff's ngspice start-up file
(which moved the core's currents by 26 %, so their levels do not count) the rising-edge energy read 19.7 pJ at
the bench's limit and 0.20 pJ at 1/400 of a cal period, with the average power within 1 %. The tracking, lock
and oscillator benches, at 1/400 to 1/600 of a period, never showed a second edge.

## The kick on the gate line cut at its source

A one-ring copy of the bench above, with each group of gates on the gate line fed through its own zero-volt
source, gave the charge that each group moves on the line over a period (tt_27C_1v80, schematic, diagnosis
only). A group on a filtered line moves nothing on the gate line itself.

| Group on the gate line | Fifth cut | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Charging sources | 14.3 fC (10 fC each) | 2.3 fC (one source) | 0.44 fC (cascoded) | 0.97 fC (cascoded) |
| Output stage's pull-up starving devices | 11.0 fC | filtered line | filtered line | filtered line |
| Comparator cascodes | 2.7 fC | 2.8 fC | filtered line | 2.7 fC |
| Second-stage starving devices | 1.2 fC | 1.0 fC | filtered line | 1.1 fC |
| Tail reference | 0.8 fC | 0.4 fC | 0.03 fC | 0.35 fC |
| Peak-to-peak ripple on BIAS | 1.34 mV | 0.23 mV | 0.045 mV | 0.21 mV |

Each cell's own source stopped whenever its switches opened, and its drain ran up to VDDA and back, so its gate
charge moved at every edge. The sources and the output stage's 32 um starving device kicked the line by about
the same amount, partly against each other.

1. One source is shared by the ring's three cells. Only one cell charges at a time, so the source's current is
   steered from the tripped cell to the next one as the next cell's input falls, and the source never stops.
   The output stage's pull-up starving devices hang on a line of their own, fed from the gate line through a
   0.42 x 8 um pfet with its gate on the tail line and held by a 30 x 30 um MIM capacitor.
2. A 4 x 1 um pfet cascode on the tail line sits between the source and the shared node, so the source's
   drain stays still while that node follows the capacitors, and the cells' cascodes and second stages move to
   the filtered line too, one line for each ring. The tracking bench's kicked start then failed its first time
   step at ff_70C_1v98, 0 °C, on a comparator pocket, with or without nodesets on the new nodes, and started
   again once the cells were back on the gate line. Dropped.
3. Attempt 2 with the cells on the gate line: the source's cascode and the output stage's filtered line stay.
   Its start failed at ss_0C_1v62, 0 °C, on the tracking bench, where the other four temperatures ran.
   Dropped.

The CFC is attempt 1, the only one whose kicked start ran at every corner and temperature. The ports of cfc and
cfc_k4 are unchanged. cfc_delay takes the ring's source node as a new port (SRC), and the source is the new
subcircuit cfc_source (VDDA PG SRC). The cascoded source of attempts 2 and 3 halved the remaining coupling at
tt, so it is the next step once the kicked start is made robust, for example with nodesets on the new nodes
in every bench that starts the rings.

Sharing the source also removed most of f2/f1's bow over temperature. The likely reason, not yet separated
by a run of its own, is the charge that a cell's own source held on its drain at VDDA while the cell waited and
dumped onto the timing capacitor at reset release, since that charge does not follow the source's current.

| Bench, corner | Figure | Fifth cut | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| power, tt_27C_1v80 | average power | 86.0 nW | 76.4 nW | 78.3 nW | 78.8 nW |
| tracking, tt_27C_1v80 | extra clock edges | 0 | 0 | 0 | 0 |
| tracking, ss_0C_1v62 | extra clock edges | 0 | 0 | 0 | no start at 0 °C |
| tracking, ff_70C_1v98 | extra clock edges | 0 | 0 | no start at 0 °C | 0 |
| tracking, tt_27C_1v80 | period spread | 0.36 % | 0.23 % | 0.24 % | 0.31 % |
| tracking, ss_0C_1v62 | period spread | 0.48 % | 0.28 % | 0.27 % | no start |
| tracking, ff_70C_1v98 | period spread | 0.53 % | 0.29 % | no start | 0.37 % |
| tracking, tt_27C_1v80 | f2f1 tracking error | 3.60 °C | 1.31 °C | 0.90 °C | 1.01 °C |
| tracking, ss_0C_1v62 | f2f1 tracking error | 3.88 °C | 1.49 °C | 0.86 °C | no start |
| tracking, ff_70C_1v98 | f2f1 tracking error | 3.56 °C | 0.89 °C | no start | 0.83 °C |
| lock, tt_27C_1v80 | lock_phase in cal, readout (half LSB) | 2.14, 0.66 | 1.50, 0.73 | 1.02, 0.50 | 0.89, 0.50 |
| lock, ff_70C_1v98 | lock_phase in cal, readout (half LSB) | 2.94, 0.44 | 1.44, 0.58 | not run | not run |
| lock, tt_27C_1v80 | lock_pull (quarter LSB) | 0.71 | 0.22 | 0.26 | 0.35 |
| lock, ff_70C_1v98 | lock_pull (quarter LSB) | 2.21 | 0.59 | not run | not run |
| lock, tt_27C_1v80 | trim step fitted (% a code) | 0.581 | 0.423 | 0.459 | 0.489 |

Every figure is from the schematic CFCs with the extracted core. The lone runs' own spread, which the bench
divides out, was 0.38 half LSB at tt on attempt 1 and 0.28 on attempt 2. The lock bench as merged stops at its
first code guess, since the trim bench's guess now takes the design step as an argument. These lock figures
come from a copy of the bench that passes that step (bench.lsb) and is otherwise unchanged.

The oscillator bench at tt_27C_1v80 (0 °C, 21 clk1 rises, ngspice's own counters) cost about the same before
and after. The attempt 1 run shared the machine with two other runs, which likely explains its higher CPU at
fewer steps:

| CFC | Equations | Accepted steps | Rejected steps | CPU | CPU a clk1 period |
|---|---|---|---|---|---|
| Fifth cut | 1,648 | 20,016 | 3,733 | 63.2 s | 3.0 s |
| Attempt 2 | 1,624 | 19,931 | 3,665 | 61.8 s | 2.9 s |
| Attempt 1 | 1,612 | 19,731 | 3,609 | 73.6 s | 3.5 s |

## The power bench counted second clock edges

At a step limit of 1/20 of a cal period the output stages fired twice on some edges in the power bench, and
their crowbar charge read as power: 86.0 nW at tt_27C_1v80 on the fifth cut and 76.4 nW on the sixth. The bench
now runs at the ring benches' limit of 1/800 of a period, where every ring period gives one edge, and reads
75.6 nW on the sixth cut (power bench, tt_27C_1v80, schematic CFCs, extracted core, 94 CPU s). The 4 x 4 um
feedback capacitor of the fifth cut still costs the output stage about 0.1 pC a ring period while O3 crosses
mid-supply, which is why the figure sits above the fourth cut's 68.7 nW.

## Trim samples without a figure on the sixth cut

In the CI run at commit 00851a3 five of the thirty trim samples gave no figure. Three at ff_70C_1v98 ended
with two ring edges where three were needed, since the sixth cut's ring period there is about 15 % longer
than the period charge that sizes the untrimmed run (0.185 pC at 1.98 V). Two at ss_0C_1v62 (samples 3 and 7)
failed the kicked state's operating point on both solvers. With the estimate at 0.22 pC for 1.98 V and gshunt
= 1e-15 (the size of gmin, which the crossing runs already need) in the configuration, all seven ss samples
and all six ff samples run to a figure, 0.049 to 0.193 % at ss and 0.012 to 0.161 % at ff (cfc_trim,
schematic CFCs, extracted core, outside CI). In a full CI run with that change whole_readout_drift was met
at every corner, so its pending row has to go in the same change; the change is not in this landing.
