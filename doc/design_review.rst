Design review
=============

The plan was reviewed against the specification before design work. The table keeps each finding, its
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Delay cell's second stage never turns off with a PMOS-input comparator
     - Blocks f1_cold, cfc_ratio_error, convert rows
     - NMOS-input pair with PMOS mirror load
     - not built yet: one-cell bench at both extreme corners
   * - 2
     - Trim range covers only about 2 sigma of CFC mismatch
     - Blocks cfc_ratio_error at random
     - Large sources and tails, sat flag
     - not built yet: cfc_trim at 10 samples, logic bench pinned cases
   * - 3
     - Trim unit is 2.65 fF, not 2 fF
     - Degrades the 0.4 % margin
     - LSB budgeted from the model at each capacitance corner
     - not built yet: cfc_trim residual
   * - 4
     - f1 at ss, 0 °C falls near 500 Hz
     - Blocks f1_cold
     - I1 of at least 125 pA at ss, 0 °C
     - not built yet: f1_cold row
   * - 5
     - Ring keeps two or three sources on
     - Puts the power row at risk
     - Each source conducts only until its own output rises
     - not built yet: power bench charge per period
   * - 6
     - Edge energy and CV²f missing from the power budget
     - Puts the power row at risk
     - Current-starved Schmitt and feed-forward switches
     - not built yet: power bench energy per edge
   * - 7
     - Current ratio K between tt, 27 °C and ss, 0 °C is about 7
     - Wastes power margin
     - K measured first, I1 about 0.9 nA at tt, 27 °C
     - not built yet: ratio bench I1 at each corner
   * - 8
     - CFC lock in cal mode goes unseen
     - Blocks cfc_ratio_error unseen
     - Per-CFC VREF2 filters, code steps around the best code
     - not built yet: cfc_trim code steps and alone-against-together periods
   * - 9
     - Count read races the clk2 window in cal mode
     - Wrong bit or garbage res
     - Stopped flag returned through two clk1 flops
     - not built yet: logic bench at clk2/clk1 = 1 ± 0.5 %
   * - 10
     - Short benches can't start from a supply ramp, START too short
     - False failures or broken CI budget
     - Checked operating point and START from the divider's measured time constant
     - not built yet: operating-point checks, whole-bench drift figure
   * - 11
     - Pocket leakage does not cancel, stack pockets bypass CFC1
     - Blocks temp_error
     - Pocket row read strictly, V_B = t21, V_A = t46
     - not built yet: pocket_leakage row and stack-pocket share
