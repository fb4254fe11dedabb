# Design failures

Each note gives the symptom, its cause, the fix and the run that showed it. Figures are schematic figures from
the named bench and corner unless marked otherwise. Where a row stays open after several attempts, the attempts
are listed with their figures.

## Simulator and kit

### Pocket diodes gave false operating points
A p-well node fed through 1 MΩ sat 19 mV above its source with no supply current behind it. The kit's pocket
diode carries about 1e-10 Ω of series resistance, and its conductance swamps picoampere nodes in double
precision. Every deck zeroes it with `altermod` in its own `.control` (an included file's block is not run).
The same node then passed 1.5 fA.

### altermod set only the first of several parameters
The leakage crossing of the ratio bench scaled the pockets' saturation currents on the same `altermod` line as
their series resistance, and temp_error did not move at ten times the currents. ngspice applied only the first
parameter of the line. Each `altermod` now carries one parameter. At ten times the currents temp_error then read
7.98 °C at ss, 0 °C (ratio bench, schematic core), and at the kit's own currents every figure is unchanged.

### gmin and abstol swamped the sensing currents
At ngspice's default gmin each pocket gained 1.6 pA, a hundred times its leakage, and I1 doubled at ss, 0 °C.
Every configuration sets gmin and abstol to 1e-15. With gmin that small the operating point failed from zero, so
the divider taps, the stack and D2 carry nodesets at their ideal values.

### Operating points failed by chance
The kicked state's operating point failed gmin and source stepping in 3 of 16 supplies within 0.8 µV of 1.62 V
at ss with low passives (oscillator bench), and ngspice's transient operating point left the taps near 1.38 V.
No set of nodesets fixed every case. A shunt of 1e-15 S on every node (`gshunt`, the size of gmin) converged all
of them and moved the core's figures by nothing in five digits at the three corners. The crossings
configurations set it.

### Thousands of finger instances stalled the top
Writing every 1 µm finger as its own instance (about 4,000) took 3.5 to 5.6 GB and never converged. Each device
is one instance with nf. A 245-finger device gave the same current as 245 single fingers to five digits.

### The drawn core's netlist and names
Magic wrote each of the core's 3,817 fingers as an instance, and the divider bench on it ran ten minutes without
an operating point. `make layout` merges parallel fingers into one instance with nf and carries the schematic's
nodesets onto the flat nets. The extraction is flat (xdiv.xpk1 becomes xdiv_xpk1), so command benches and the
whole-top decks name the pockets as the netlist does. signoff does not rename `@device` references, so the divider
bench reads the core's VDDA current and switches the stack and cascode junctions off for its share, which reads
about 0.12 % of I_D high. The DRC-minimum pockets of the plan could not be drawn (10.06 µm² a divider stage,
530.1 µm² a stack device with the latch-up taps), and the schematic's diodes carry the drawn sizes.

### A clone path with capitals stopped the controller
The smoke test read done = 0 from a folder with capitals, with no error. ngspice lowercases the deck, d_cosim's
file name too. The smoke test copies the controller beside its deck. The whole bench names it under $ROOT, so
`make whole` needs a project path without capitals.

### The co-simulated controller counted phantom edges
The readout of a clock ratio of 1.02 read 57 in place of 65. adc_bridge's separate thresholds passed a time point
between them as unknown, and 0 to x and x to 1 each count as a rising edge. The bridges use one threshold at half
the supply, and the smoke test gives the same count at 2 µs and 0.2 µs steps.

## Current-generator core

### The core ran at half its current
At V_B = t25, 245 fingers carried I1 = 0.50 nA at tt, 27 °C and 54 pA at ss, 0 °C, and the stack pockets took
up to 1.13 % of I1 at 70 °C, so temp_error reached 2.08 °C at ss (ratio bench). The bias moved up to V_B = t30,
V_A = VREF, stack gates t31 to t46 and VREF2 = t47. 210 fingers then carry 1.38 nA at tt, 27 °C and 197 pA at ss,
0 °C, and temp_error fell to 0.35 to 0.80 °C. K = I1(tt, 27 °C)/I1(ss, 0 °C) is 7.0.

### The slope of I2/I1 sat under 0.009 /°C
The kit's BSIM4 gives a bare pair about 0.0089 /°C at any size, so the slope depends on how V_DS1 moves with
temperature. A top stack device narrower than W_M1/(I2/I1) lets V_DS1 fall slightly and linearly, which the
two-point trim takes as gain and which raises the slope by about three times its fractional fall a degree.

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | V_B = t25, 245 fingers, top device 65 fingers | 0.00861 | 0.00887 | 0.00851 |
| 2 | top device 55 fingers | not run | 0.00903 | not run |
| 3 | V_B = t30, 210 fingers, top device 35 fingers | 0.00903 | 0.00912 | 0.00897 |
| 4 | top device 32 fingers, drawn pockets (extracted layout) | 0.00922 | 0.00932 | 0.00915 |

Attempt 4 is the design. Fewer fingers raise the slope further but cost temp_error at ss, where the stack pockets
take most of the margin (0.95 °C at ss on the extracted layout). A junction that sinks the same leakage from the
I1 node brought temp_error to 0.05 °C in a trial but lowered the slope to 0.00892 at ff, so it is not drawn.

### temp_error at ss rests on the junction model
The 16 stack pockets (8,041 µm²) draw current past CFC1 against one 530 µm² pocket on the I2 side, and their
current grows about 1.7 times every 10 °C. With every pocket junction at twice the kit's saturation currents,
temp_error reads 1.79 °C at ss, 0 °C against 0.95 °C at the kit's own (ratio bench, schematic core, crossing
corner ss_0C_1v62_leak2). The cure needs the core redrawn with less pocket area per unit of I1, or a matched
junction on the I2 side. The row stays pending.

### CFC1's quarter-size diode moved the I1 node
With CFC1 at four times I1, its diode needs a larger V_SG, so I1 sat about 70 mV lower and the top stack device
lost V_DS. The ratio bench loads I1 with the CFC1 diode's copy, and temp_error moved by under 0.04 °C.

## CFC

### The input diode left no headroom
A stacked cascode diode put I1 at 0.15 V at ss, 1.62 V. The diode and every source are a self-cascoded pair on
one gate, which holds I1 near 0.87 V at ss and 1.03 V at tt.

### The VREF2 filter's resistor was far too large
A pfet with its gate on VSS measured above 1e13 Ω and the filtered node stuck at a rail. The resistor is a chain
of 15 off-biased LVT pfets, 13.7 ms into 2 pF at ss and 0.12 ms at ff.

### The comparator tails ran at a tenth of IIN
The output stage's starving device had its drain on `nb` and its gate on the tail line `NB`, and ngspice folds
names to lower case, so it sat as a second tail master. With a plain reference 33 to 55 mV off the diode's
threshold the tails ran at 0.06 to 0.16 × IIN. The stage's nodes have their own names and the tail reference is
a self-cascoded copy of the diode. The tails run at 0.53 × IIN (cfc_cell, row cfc_tail_share).

### An output stuck at 837 mV at ff
An LVT pull-up leaked past the off-transistor load at ff, 70 °C. The pull-up is a standard-threshold device.

### The comparator decision takes 15 to 25 % of the ramp
The decision (VC at VREF2 to the cell output rising) was 30 to 41 % of the ramp on the second cut. X leaves the
rail only about 6 % after VC crosses VREF2, because the cut-off side's cascode source floats up and lags the pair,
then slews for 8 % more before the second stage conducts. No device size or local feedback brought it under 16 %.
It needs both sides of the pair conducting through the ramp, or gain ahead of X. Its change between IIN and
3.8 × IIN grows with temperature, so cfc_delay_share_match stays open with it.

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | mirror 2 × 4 µm, no cascode, weak tails | 30 to 41 % | run void | not run |
| 2 | tails at IIN/2, cascodes on the pair drains | 17.8 % | 15.0 % | 27.0 % |
| 3 | best variant of cell 2 (mirror 1 × 2 µm), others 17.3 to 18.7 % or a dead ring | 16.3 % | not run | not run |
| sixth cut | as landed (cfc_cell, cell 2) | 18.3 % | 15.5 % | 25.0 % |

### Slow, costly output edges
The first output stage fell in 602 ns at ss into buf_2 and one version took 2.7 pC an edge. A starved Schmitt
now drives two small inverters closed by a feedback capacitor, and every edge into buf_2 takes under 1 ns
(cfc_edge at every corner). The edge bench first ended before the rising edge at ss and ff, and runs ten ramp
times.

### The output stage fired twice
Extra clock edges at ss and ff, and at tt, 20 °C on the extracted core, came from the output stage. The input's
switches sat next to S with the starving devices at the rails, so charge held at each rail fired the loop early.
And while O3 sat near 1 V both input paths conducted, so after firing S was pulled back across the first
inverter's threshold 0.34 µs later. The starving devices sit next to S at about 16 × IIN, and the feedback
capacitor grew from 3 × 3 to 4 × 4 µm. A starved keeper also gave one edge a period but made the stage a latch at
DC, and the kicked operating points at ss failed, so it was removed. One edge a ring period now holds at every
corner and temperature (tracking bench).

### Single periods spread
Single periods inside a ten-period window spread by 1 to 4 % at a step limit of 1/200 of a period. Most of it was
numerical. The benches run at 1/800 of a period with Gear integration (the trapezoidal rule rang on the stage's
edges) and open their window at the seventh clk1 edge, after CFC1's input current has settled from the kick. The
spread is 0.23 to 0.29 % on the sixth cut (tracking bench), and a run at trtol = 1 did not bring it under 0.27 %,
so the step limit is not the whole cause. Row oscillator_period_spread stays open.

### Ring clock edges were not ring periods
Clocks carried second edges 0.3 µs after most edges, so a trim sample's T1/T2 read 0.90 with the rings within 1 %.
The trim, supply and power benches time every ring period on the ring's first timing capacitor and print extra
clock edges as a figure.

### f2/f1 does not follow I2/I1
With one edge a period everywhere, f2/f1 read after the two-point trim bows against I2/I1 at every corner. The
share of each ramp that the decision and the output stage take moves with current and temperature.

| Attempt | Change | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|---|
| 1 | CFC1 as cfc at I1 | 19.9 °C | not run | not run |
| 2 | CFC1 as cfc_k4 at 4 × I1 | 4.31 °C | 44.9 °C (extra edge) | 15.0 °C (short period) |
| 3 | output stage's starving devices next to S, Gear, late window | 4.49 °C | 2.94 °C | 2.67 °C |
| 4 | starving devices at 16 × IIN | 4.24 °C | 2.37 °C | 3.11 °C |
| 5 | rings at 2 × I1 and I2/2, 4 × 4 µm feedback capacitor | 3.60 °C | 3.88 °C | 3.56 °C |
| 6 | sixth cut, one charging source a ring | 1.31 °C | 1.49 °C | 0.89 °C |

Attempts 3 to 6 are from the tracking bench (schematic CFCs, extracted core from attempt 5). The next cause was
traced at the input mirrors (below).

### The cell low level at ss
Ring cell 2's output rose to 70.4 mV during its ramp at ss on the third cut. Once the output stage was repaired it
stayed at 8.0 to 19.2 mV at every corner (cfc_cell). The cell did not change, so the level was probably disturbed
by the stage's extra firing.

### The static current at ss read a whole cycle
The one-cell bench read 0.86 × IIN for a tripped cell at ss. Its measure took a ripple crossing as the trip, so its
window spanned a whole ramp. The trip is the first rise after the second reset release, and the cell draws 0.58 to
0.68 × IIN.

### The fourth-cut CFCs drew 117 nW
Each ring drew about five times its own current, and CFC1 at 4 × I1 in readout put the power bench at 116.6 nW at
tt. CFC2's ring now runs at I2/2 and CFC1's at 2 × I1, with f2/f1 still I2/(4·I1), and power fell to 68.7 nW.

### The rings pull each other
On the fourth cut lock_phase read 2.98 half LSB in cal at tt and each ring ran up to 0.91 % slower beside the
other. Diagnostic copies of the lock bench traced the pull to the gate line that both converters share in cal,
not to VREF2: the line dropped 4 to 5 mV whenever a cell reset and recovered in a third of a period. A lone ring
also has a floor of ± 0.6 % over four to five periods, so the bench uses nine-period windows and divides each
paired run by the same starting states alone.

| Attempt | Change | lock_phase in cal at tt (half LSB) |
|---|---|---|
| 1 | 10 pF of MIM on each input diode's line | 2.14 |
| 2 | one charging source a ring, steered between its cells (sixth cut) | 1.50 |
| 3 | a cascode on the shared source (dropped: its kicked start failed at ss or ff, 0 °C) | 0.89 to 1.02 |

A series pfet on CFC1's gate line and a local diode fed by a copied current were dropped before these, the first
for its drift after the kick, the second for a 17 to 19 % copy error. lock_phase reads 0.95 half LSB at tt in CI on
the sixth cut, and lock_pull 0.38 quarter LSB (met).

### The kick on the gate line
Each cell's own source stopped at every edge, and its gate charge kicked the shared line (14.3 fC a period, with
11.0 fC from the output stage's starving devices). The sixth cut shares one source between a ring's three cells
and steers it, and the output stage's pull-up starving devices sit on a filtered line of their own. The ripple on
BIAS fell from 1.34 to 0.23 mV, and f2/f1's bow fell from 3.6 to about 1.3 °C (tracking bench).

### The power bench counted second clock edges
At a step limit of 1/20 of a cal period the output stages fired twice on some edges in the power bench, and one
clk2 edge drew 6.6 pC through buf_2. The bench runs at 1/800 of a period and reads 75.6 nW on the sixth cut. The
4 × 4 µm feedback capacitor still costs the stage about 0.1 pC a ring period while O3 crosses mid-supply.

### The rings start irregularly from a supply ramp
From a ramp each comparator's VR follows VREF2 through its filter from zero, so for a while two pulses travel round
a ring: 7 extra edges at ff and 6 at ss, none at tt (start-up bench, fifth cut). At ss VR was at a quarter of VREF2
after 24 ms. The controller's START (0.9 s at ss) is far longer, and the recorded power-up run is the test of it.

## Benches and their cost

### Kicked starts of the rings
A single `.ic` on a cell output left a tripped cell's capacitor floating, and the fallback operating point was false
or the ring ran two tokens. A ring also has only metastable DC solutions. The ring benches pin one consistent
single-token state, set nodesets on the filter chains and on each output stage's S and QB, read their currents at
the start of a short transient, and repeat the pocket `altermod` lines after each `reset`.

### Transients did not start on the whole top
The power, supply and trim benches first started the whole top from an operating point with kicks, which failed.
The trim and supply benches now hold the core, both CFCs and the clock buffers alone. The power and whole benches
start the whole top from its operating point with the divider at DC and one cell of each ring kicked, which
converges with nodesets on the output stages' inner nodes.

### KLU lost operating points
Under KLU the kicked operating point failed at ss in the trim and settle benches and fell back to a false
transient one (a tap at 1.05 V, two cells tripped), and the lock bench's first run at ss did not end in 5 CPU
minutes. The benches read ngspice's messages as it runs, stop at the fallback and rerun on the other solver. The
lock and whole benches use the default solver at ss. No `.noise` run takes KLU.

### The supply bench did not start at ss
Its DC operating point of the kicked rings failed at 1.62 V. It starts as the oscillator bench does.

### The divider's settling
Through t47 the divider also charges both VREF2 filters, so in the whole top t30 settled with a tail of 1.22 ms at
tt against 0.80 ms alone. The settle bench ramps the supply and holds the rings, and needs up to 1,083 cal periods
for six tail time constants at ss (third cut), so the RTL's START is 1536 (row start_margin). Presetting the taps
by initial condition under the ramp pushed them 37 % high through the pockets' junctions and slowed the run.

### The whole run's stop and time reversal
`resume` after `stop when` stopped again at once and the post script read the aborted run as finished. At ss the
co-simulation then reported a time reversal where done rose, with or without a stop: 17 outputs changed within
the default 1 ns output delay. The logic's outputs follow its clock by 100 ns, and the run goes to a stop time
computed from each corner's measured cal period and readout ratio, with periods to spare after done. Those
constants must be measured again whenever the CFC changes its period.

### The whole run's cost
The third-cut CFC took about 1,500 steps a cal period, and a conversion from a supply ramp with START 512 was over
an hour a corner. Two causes were found. ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is
present, which doubled the steps; `set xtrtol=7` under a step limit of 1/800 of a cal period restores it with one
edge a period. And the ramp spent most of its steps before power-good, so the run starts from the kicked operating
point with the divider at DC and the wrapper's START at 16. The whole runs then took 11.8, 14.2 and 11.3 CPU minutes
at tt, ss and ff and converted within 0.05 to 0.81 counts on the fifth cut.

### Trim search windows and sizing
The search ran a second window only once, so a best code that moved left its neighbours unrun. It now runs
windows until every code within two of the best has run, and runs no code twice. Its first run was sized from an
earlier CFC's period charge, and on the sixth cut three ff samples ended with too few edges while two ss samples
lost their operating point on both solvers. The same code also reads up to 1.1 % apart in two runs, since each
ring's period follows the other's state. A step limit of 1/400 saved 20 % but moved the ratios by up to 0.07 %.

### Ring bench cost
Every ring bench costs 1.7 to 2.8 CPU s a ring period, about 900 accepted steps, half of them at the 1/800 step
limit and a quarter in the output stages' edges. At four times the limit CPU did not fall and f1 moved 0.26 %, so
the limit stays. The benches run 16 periods first and the whole span only if too few edges came. CI was estimated
at 126 CPU minutes on the fifth cut and ran in 114 on the sixth.

### The supply figures read four times low
The supply bench divided the change of f2/f1 by the slope of I2/I1, 0.009 /°C, where f2/f1 = I2/(4·I1) rises
about 0.00225 /°C, and it read the readout f2/f1 alone over ten periods from the fourth, before the rings had
settled (0.09 % low at tt, 1.80 V). It now forms D'/2^N from readout and cal runs at each supply over twenty
periods from the twelfth and divides by the slope of f2/f1 from a readout run ten degrees away: 3.21, 2.89 and
3.62 °C/V at tt, ss and ff against 0.39, 0.16 and 2.14 before (signoff sim on 2026-12-24). A slope of the
cal-corrected reading from cal runs at both temperatures read 10 % low at ss, since a cal window's f2/f1 moved
by up to 0.23 % from run to run, so the slope comes from the readout alone. The bench now costs about 15 CPU
minutes a corner against about 2.

## Repaired CFC

### The input mirrors were ratioed by width
CFC1's gain stood 10 to 19 % above k = 4 and f2/f1 bowed against I2/I1 by up to 1.9 °C after the trim. Each
mirror was one device of its own width (8.25 µm diode in CFC1, 33 µm in CFC2, 16.5 µm sources), and the kit's
pfet_01v8 does not scale with width at these currents. Every ratio is now a count of one self-cascoded unit
(8.25/8 over 8.25/1 µm), repeated as separate instances: CFC1's diode 1, CFC2's 4, each source 2, each tail
reference 1. CFC1's gain is now 4.003 to 4.007 and the tracking error 0.28, 0.10 and 0.35 °C at tt, ss and ff
(model bench, schematic CFCs, extracted core), against 1.08, 1.39 and 1.25 on the sixth cut. f2/f1 still falls
0.02 to 0.40 % below I2/(4·I1) as the temperature rises, most at ff. The ratio bench's loads on I1 and I2 had
been width-ratioed copies of the old diodes (8.25 and 33 µm) and are now one and four copies of the unit;
temp_error moved by at most 0.003 °C (ratio bench, extracted core).

### The output stage's gate line did not recover after power-up
The pfet that feeds PS from PG had its gate on NB, below threshold at every corner (1.2 TΩ at ss, 0 °C), so
after a ramp PS stood about 100 mV off PG for seconds. Its gate is on VSS. In a 0.8 ms power-up test at ff PS
followed PG within 0.9 mV. With the line filtering the stage's kicks for microseconds only, lock_phase rose from
0.95 to 1.66 half LSB at tt (lock bench), and the two changes have not been run apart.

### One extra clk2 edge read as readout drift at ss
whole_readout_drift read 3.09 % at ss. The whole bench's eight-period windows after CAL falls all lie within
0.15 % of the first but one, 48 to 56 periods after, at +10.3 % with the code steady at 7: one extra clk2 edge
in the readout's second half, not a drift. Its source is not traced. The same run missed whole_trim_fit
(1.68 codes), met on the sixth cut.

### A bench-only subcircuit was dropped
A two-unit diode written only for the cfc_cell and cfc_edge benches stopped both with "unknown subckt", since
signoff drops a subcircuit that no listed cell uses. The benches place two cfc_unit instances themselves.

### The trim bench's first run by estimate
The untrimmed run is sized from an estimate of the period's supply charge. A run that holds too few ring periods
is run again at 1.1 times the longest period it saw, up to three times, and later runs are sized from its own
periods.

### The cell's low level read as a missing unit
At ss the delay cell's output stays about 1.4 mV below VSS while its capacitor charges (cfc_cell), and signoff
took the figure for one printed without its unit prefix against the 50 mV limit and left the row unmeasured. The bench
lists cell_low_mv under as_printed.

## Model and its bench

### The core's operating point failed with the rings held
With both rings held by their comparator inputs on VDDA the core's operating point failed every stepping method
and the fallback gave 1 µA of I1. The model bench takes the core from the first point of a short transient from
the kicked state at each temperature. For the same reason .noise cannot use the CFCs as its load, so the noise
deck holds each CFC input at its running voltage and adds the mirrors' shot noise by equation.

### The bench script shadowed the model package
The bench was benches/model.py, and benches/cfc_trim.py puts the benches folder first on the path, so
`import model` found the script in the bench and in the test run alike. The script is benches/model_bench.py.

### A count is 0.4 °C, not 0.12 °C
With CFC1 at k·I1, D = 2^N·I2/(4·I1) sits near 2^N, so one count at N = 10 is about 0.4 °C. Readout quantization
and the quantization of RES over 2^10 periods take 0.85 and 0.91 °C of the 3σ figure at every corner (model
bench), and the inaccuracy row misses at ss (2.25 °C at N = 10, 1.97 °C at N = 13).

### The tracking figures moved with the run
The model bench's ring runs read 1.08, 1.39 and 1.25 °C of tracking error on the sixth cut against 1.31, 1.49
and 0.89 °C from the tracking deck they replace. The runs differ in KLU, wire loads and where the input currents
are read. The trim-bank fault, which changes CFC2's mid-code capacitance, moved the period spread at tt from
0.24 to 0.30 %. Both spread and tracking move by several hundredths with the run's step sequence.

## Controller

### The logic bench's clock hung
The clk1 source picked the readout period at a falling edge and waited half a period less than the new one, a
negative delay once the period shrank, so vvp never ended. Edges are scheduled from absolute times.

### Figures named twice
signoff read no `failures = N` from the logic and reset benches, which printed `logic.failures`. signoff adds the
bench's name itself, so the benches print the bare figure.

### The planted fault logged no windows
On the early-drain fault the testbench logged no search windows, since its log tested the RTL's own drain
condition, which the patch changes. It logs a count whenever the controller leaves its drain state.

### OpenSTA took no corner argument
The OpenSTA inside this OpenROAD does not know `report_worst_slack -corner`. flow/sta.tcl runs once a corner with
that corner's library alone, as sign-off times one corner at a time.

### The controller's clocks took most of the power budget
The power bench counted the analog top alone, with 5 fF on each clock, and read 73.5 nW. The controller runs
from the same VDDA. It clocked all 77 flops on every ring period, and the flow's clock-tree synthesis,
constrained at 1 MHz, drove them through twelve clkbuf_16 cells with dummy loads, so its routed netlist drew
68.4 nW more at transistor level, 141.9 nW in all (power bench, tt_27C_1v80). The kit's clock gate
(dlclkp_1) now sits ahead of the registers that load only at a step or at a drain's end, and the timer and the
clk2 count each clock a low nibble every period and their upper bits on its borrow or carry. The clocks that
tick every period drive their few sinks directly, and only the gated clocks of a step or a load get trees of
clkbuf_1, without dummy loads. The controller then drew 15.5 nW and the total read 89.0 nW (power
bench, tt_27C_1v80, signoff sim on 2026-12-24).

### Four-period windows read the gated controller high
The power bench first ran four periods of each waiting and counting state. The counting window then held one
borrow of the timer's low nibble and one carry of the count's, each once in sixteen periods, so it read the
controller 19.4 nW where windows of sixteen periods read 15.5 nW (power bench, tt_27C_1v80, 2026-12-24). Those
windows run sixteen periods now, one whole cycle of a low nibble.

### The kit's flops lost their state at coarse steps
The kit's cell netlists give no junction area to the devices, so the flops' inner nodes carry no junction
capacitance. With the steps that ngspice takes on its own over the rings' 38 µs half periods, flops in the
routed controller and a lone dfstp lost their state at a clock edge, which the power bench's state check at
each window's end caught. Each ring edge now carries a PWL corner every nanosecond from 6 to 16 ns after it
starts. A 2 ns grid still failed.
