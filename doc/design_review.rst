Design review
=============

The plan was reviewed against the specification before design work, in three rounds: a reading of the plan,
device simulations of its choices on the kit's models, and two readings of the corrected plan with bare-core and
one-cell simulations. A second reading of the plan added three cases on the whole-circuit row, locking and the
temperature dependence of the CFCs. The table keeps each failing case, its severity, the fix taken and the bench
or run that covers it. Figures are schematic figures from the named bench unless marked otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The second stage of a PMOS-input comparator never turns off, so a cell output cannot stay low
     - Blocks f1_cold, cfc_ratio_error and both convert rows
     - NMOS-input pair in its own pocket with a PMOS mirror load and a starved second stage
     - cfc_cell at ss_0C_1v62 and ff_70C_1v98: cell_low_mv and cell_static_ratio (rows cfc_cell_low, cfc_static_current)
   * - 2
     - Trim range covers only about 2 sigma of the CFC mismatch
     - Blocks cfc_ratio_error at random
     - Sources and tails of at least 130 um2, sat raised for a pinned code
     - cfc_trim at 10 samples and three corners prints the untrimmed error; logic bench cases pinned at 00000 and
       11111 with sat (row logic_bench)
   * - 3
     - The MIM unit is larger than 2 fF, so the LSB and residual grow
     - Degrades the 0.4 % margin
     - LSB and range taken from the kit's model at each capacitance corner
     - cfc_trim prints lsb_pct and range_pct at each corner
   * - 4
     - f1 at ss, 0 °C falls near 500 Hz with cap high, the mid code and the pair's gate
     - Blocks f1_cold
     - Frequency budgeted at cap high with the mid code; the core's bias raised for current
     - oscillator bench, row f1_cold
   * - 5
     - The ring keeps two or three sources on
     - Power row at risk
     - Each source conducts only from reset release until its own output rises
     - cfc_cell static current; power bench charge per CFC period in each phase
   * - 6
     - Edge energy and CV2f are missing from the power budget
     - Power row at risk
     - Current-starved Schmitt and feed-forward switches
     - power bench prints energy per clock edge; row power
   * - 7
     - The current ratio K between tt, 27 °C and ss, 0 °C is not 15 to 25
     - Wastes the power margin
     - K measured first on the core and the CFC sized from it
     - ratio bench i1_a at each corner (K in the datasheet notes)
   * - 8
     - A lock between the CFCs in cal mode goes unseen
     - Blocks cfc_ratio_error unseen
     - A VREF2 filter in each CFC; the trim search steps through best - 2 to best + 2
     - cfc_trim prints the count steps, flat_steps and each CFC's period alone and beside the other
   * - 9
     - Reading the count races the clk2 window in cal mode
     - Wrong bit or garbage res
     - Count read, and trim changed, only after the stopped flag returns through two clk1 flops
     - co-simulation smoke test; logic bench cases at clk2/clk1 = 1 ± 0.5 % and random phase (row logic_bench), and
       the planted fault that reads the count before the flag returns
   * - 10
     - Short benches cannot start from a supply ramp, and a START of 64 was too short
     - False failures or a broken CI budget
     - Short benches start from a checked operating point with a kick; START from the divider's measured settling
     - oscillator, cfc_trim and power check their operating point; whole prints readout_drift_pct
   * - 11
     - Pocket leakage does not cancel at the bias tap, and stack pockets bypass CFC1
     - Blocks temp_error
     - Pocket row read strictly; the bias moved up so the stack's current density rises
     - row pocket_leakage; divider prints stack_pocket_pct
   * - 12
     - An nfet_01v8 divider's own pockets leak more than its current at 70 °C
     - Blocks pocket_leakage
     - Native nfet_05v0_nvt divider, W = 1 um, L = 2 um
     - divider bench leakage_pct and i_d_a at each corner
   * - 13
     - At V_B = t21 the stack needs 500 um devices whose pockets leak up to 2 % of I1
     - Blocks temp_error
     - Bias raised (now V_B = t30)
     - divider stack_pocket_pct; ratio temp_error_c
   * - 14
     - The whole bench stops at a fixed 60 ms
     - Blocks convert_corners at ss
     - The run stops when done rises, with a stop time and step limit from the clock period
     - whole bench at every corner
   * - 15
     - The wrapper's START was not derived from the divider's settling
     - Wrong code or drifting readout at ss
     - START from the divider's settling counted in cal periods
     - whole readout_drift_pct (row whole_readout_drift)
   * - 16
     - The slope of I2/I1 stays below 0.009 /°C on the kit's BSIM4
     - Slope row fails
     - Slope maximised with 1 um fingers and a top stack device of 32 fingers, which lets V_DS1 fall slightly and
       linearly with temperature; four attempts recorded
     - ratio slope_per_c at each corner on the extracted layout; the attempts in the design failures
   * - 17
     - ngspice's default gmin and abstol swamp the sensing currents
     - Makes every sensing row wrong
     - gmin = 1e-15 and abstol = 1e-15 in the configuration
     - divider bench repeats its figures at gmin = 1e-16
   * - 18
     - A comparator pair at VREF2 = 192 mV has no tail headroom
     - f1_cold, cfc_ratio_error and temp_error at risk
     - VREF2 on a tap above the stack gates
     - cfc_cell tail_vds_mv (row cfc_tail_headroom)
   * - 19
     - The divider is slowest in cal periods at ff, 70 °C, not at ss, 0 °C
     - Drifting readout and wrong codes at ff
     - START from the largest count of cal periods over the corners
     - whole readout_drift_pct at every corner
   * - 20
     - The comparator is missing from the charge per period
     - Blocks f1_cold
     - VREF2 above the stack gates, a pair of about 10 um a side, its gate counted in the charge
     - cfc_cell charge per period; row f1_cold
   * - 21
     - The trim unit was budgeted against three cells' capacitance alone, and unscaled switches leave a large step at 01111 to 10000
     - Blocks cfc_ratio_error at random
     - Unit sized against the whole period capacitance, switches scaled with their bit
     - cfc_trim range_pct, lsb_pct and the count steps around the best code
   * - 22
     - A current-starved Schmitt slews its output into buf_2 for microseconds
     - Blocks the power row
     - A regenerative output stage with edges of 30 ns or less
     - cfc_cell edge times (rows cfc_edge_rise, cfc_edge_fall); power bench energy per edge
   * - 23
     - The comparator delay does not cancel in f2/f1
     - Erodes the accuracy budget
     - A small comparator output node and a second stage biased from BIAS
     - cfc_cell prints the delay share at IIN and 3.8 x IIN at 0, 30, 60 and 70 °C

Cases on the whole circuit, locking and temperature
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - W1
     - The whole-circuit row passes with TRIM reversed at the top or CAL stuck, since it compares the readout only
       with the same run's clocks
     - The whole run must also show the clk2 period following the code with the right sign and weight, f1 = f2
       within the trim range in cal, and the readout near I2/I1 of the same core
     - rows whole_trim_order, whole_trim_step, whole_trim_fit, whole_cal_match, whole_ratio_vs_current
   * - W2
     - One short cal run at one relative phase cannot see the rings pulling into lock
     - The rings started at eight relative phases, in cal at the best code and in readout where f2/f1 is nearest
       a whole number (1, with CFC1 at 4 x I1), with a repeat at a tighter tolerance and each ring alone
     - lock bench, row lock_phase (tt in CI, ss and ff by make lock-corners)
   * - W3
     - No row checks on transistors that f2/f1 follows I2/I1 over temperature, which cal cannot remove
     - f2/f1 and I2/I1 from the same runs at 0, 20, 40, 60 and 70 °C, each read as temperature after the two-point
       trim; the model is to take the same data
     - model bench, whose ring runs give row f2f1_tracking and whose model carries (f2/f1)/(I2/I1) against
       temperature into row inaccuracy

Third round: the landed converter
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - A CFC's f/I depends on its current, which cal cannot remove
     - Sinks inaccuracy and temp_error through the CFCs
     - Cascoded comparator with a small output node, tails at IIN/2, CFC1 at 4 x I1 in readout (cfc_k4) so that
       both rings run near one current
     - cfc_cell decision_share and delay_share rows; model bench, row f2f1_tracking at every corner
   * - 25
     - The comparator tails ran at 0.06 to 0.16 x IIN
     - Slows and skews every cell
     - The output stage's inner node nb was the tail line NB, since ngspice ignores case in node names; renamed.
       The tail reference is a self-cascoded copy of the input diode at half its width
     - cfc_cell tail_share (row cfc_tail_share) at every corner
   * - 26
     - The output stage switches one way only at ss and ff and gives double edges in the ring
     - Wrong counts
     - Schmitt feedback devices with their own starving devices; cell 1 reset from the buffered output
     - cfc_edge both edges at every corner; oscillator and model bench extra_edges rows
   * - 27
     - power, cfc_ratio_error and supply had no figure, since their operating point failed on the whole top
     - Two binding rows unmeasured
     - Benches of the core and two CFCs start from the kicked state; power and whole also start the whole top
       from its operating point with one cell of each ring kicked, since a supply ramp costs hundreds of CPU
       seconds before the rings reach their period; the start from a ramp is shown by the start-up bench
     - power (tt), cfc_trim (10 samples at every corner), supply at every corner; startup (make startup,
       outside CI)
   * - 28
     - The whole run at ss was void through a co-simulation time reversal
     - Blocks convert_corners
     - The run goes to a stop time past done; the logic's outputs leave the co-simulation 100 ns after their
       clock, so that no output cuts the analog step back
     - whole at every corner, rows convert_corners and whole_*
   * - 29
     - CI did not fit its machine
     - The project stops landing
     - The divider's settling from a supply ramp measured by its own bench (settle) and held against START; the
       whole run starts from the kicked operating point with a short START, and ngspice's trtol, which XSPICE
       devices pull down to 1, is set back to 7 under a step limit of 1/800 of a period; trim and lock share one
       run method and run no code twice; lock at tt in CI
     - CPU minutes of the full CI run, stated in the README
   * - 30
     - The slope row was not shown out of reach
     - A binding row left unmet
     - Fourth attempt: top stack device narrowed to 32 fingers
     - ratio slope_per_c and temp_error_c at every corner, schematic and extracted layout
   * - 31
     - The two rings disturb each other and start irregularly
     - Puts cfc_ratio_error and the search at risk
     - Clean rings first (one edge a period); the coupling path found on the shared gate line, which each
       converter now decouples with 10 pF; one charging source a ring steered between its cells, so that its
       gate charge stays put, and the output stage's starving devices on a filtered line of their own
     - oscillator and model bench extra_edges and period_spread rows; lock bench alone-against-beside periods and
       its reltol repeat

Fourth round: the repaired CFC, the corners and the drawn core
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 32
     - CI took 263 CPU minutes on another machine of the same kind and its whole runs passed their time limits,
       against 114 on the machine that landed it
     - Nothing lands on a slower machine
     - Every bench's time limit at least three times its time here, CI at most 120 CPU minutes here; the model
       bench takes over the tracking bench's ring runs
     - The CI run on a fresh clone named in the README, with its wall time and CPU minutes; each bench's time limit beside its
       CPU time in the configuration's comments
   * - 33
     - f2/f1 bows against I2/I1 between the tracking row's temperatures as much as at them (up to −1.93 °C at tt)
     - Sinks the binding inaccuracy row
     - The input mirrors by unit count (finding 39); the model carries the transistors' (f2/f1)/(I2/I1) against
       temperature at its corner into the inaccuracy
     - model bench, rows inaccuracy and f2f1_tracking at every corner; the CFC gain plot in the datasheet
   * - 34
     - whole_readout_drift at ss (2.74 %) does not come from the filtered pull-up line that its pending row named
     - A readout that drifts reads several °C wrong
     - f2/f1 printed in windows of eight clk1 periods after CAL falls beside the trim code, and the cause traced
     - whole bench at ss_0C_1v62: the eight-period windows after CAL falls show one extra clk2 edge, not a drift
       (row whole_readout_drift, pending)
   * - 35
     - Without gshunt the operating point fails by chance and the transient one that replaces it is false
     - Wrong or missing figures at random
     - gshunt = 1e-15 in the main configuration, with its figures shown unmoved
     - ratio, divider and oscillator benches at tt_27C_1v80 with and without the shunt; cfc_trim with a figure for
       every sample
   * - 36
     - cfc_ratio_error had a figure for 25 of its 30 samples
     - A binding row not judged at two corners
     - Each sample's run sized from the CFC's measured period at its corner; gshunt
     - cfc_trim, 10 samples at each corner (row cfc_ratio_error)
   * - 37
     - The pending list said what was no longer true, and the failure notes had grown into a diary
     - A reader cannot tell what is open
     - Each pending row true and said once; one short note a failure, with its cause, fix and run
     - signoff/pending as printed by CI; the design failures
   * - 38
     - Power-up to a calibrated count rested on three benches that each start elsewhere
     - The power-up item is not shown at ss in one run
     - One recorded run a corner from a supply ramp with the RTL's own START through the search and a readout
     - make powerup at every corner, recorded in the power-up results
   * - 39
     - The CFCs' input mirrors were ratioed by device width, which gave CFC1 a 10 % gain error and most of the
       bow of finding 33
     - Sinks the binding inaccuracy row
     - Every current ratio in the CFC's bias from one self-cascoded unit repeated as separate instances
     - model bench, rows f2f1_tracking and oscillator_period_spread, and CFC1's gain against k = 4; whole bench, row
       whole_ratio_vs_current at every corner
   * - 40
     - The output stage's gate line PS is fed through a pfet below threshold at every corner, so after power-up at
       ss it stays about 100 mV off PG for seconds
     - A wrong count after each wake-up at ss
     - The isolating pfet's gate on VSS, so that it conducts at every corner
     - make powerup prints each CFC's PS against PG at the search's start; lock at tt; cfc_edge at every corner
   * - 41
     - temp_error at ss holds by 0.05 °C on the stack pockets' modelled leakage
     - The binding temp_error row stands on the junction model
     - A crossing with every pocket junction at twice the kit's saturation currents, pending with its figure
       (1.79 °C, schematic); the cure needs the core redrawn with less pocket area per unit of I1
     - signoff/crossings.toml, corner ss_0C_1v62_leak2, row temp_error
   * - 42
     - The controller on VDDA clocked 77 flops through clkbuf_16 trees every ring period, 141.9 nW in all
     - Sinks the binding power row
     - Clock gates, counters split at a nibble, clkbuf_1 trees without dummy loads
     - power bench, row power
