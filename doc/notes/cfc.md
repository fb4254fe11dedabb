# CFC notes: mirrors by unit count and the output stage's gate line

## Mirrors by unit count

Every current ratio of the CFC's bias now comes from one self-cascoded unit (cfc_unit: an 8.25/8 µm pfet over
an 8.25/1 µm pfet, each with its junction areas), repeated as separate instances. The kit's pfet_01v8 does
not scale with width at these currents, so a wider device or m= would not give the ratio.

| Mirror | Units |
|---|---|
| CFC1's input diode (cfc_diode1) | 1 |
| CFC2's input diode (cfc_diode4) | 4 |
| Each ring's charging source (cfc_source) | 2 |
| Each tail reference (in cfc_bias) | 1 |

The diodes left cfc_bias, so cfc and cfc_k4 instantiate them beside it. The benches read each input current
through the diode's metal strap (@r.xcfcN.xdiode.rstrap[i]). The trim bank is unchanged.

## Figures beside the sixth cut

Schematic CFCs with mirrors by unit count and the isolating device on VSS, extracted core, gshunt = 1e-15, one
`signoff sim signoff/sultdc.toml BENCH --corner C` run each on 2026-12-23. The sixth cut's figures are from the
CI run of commit 00851a3.

| Row (bench) | Limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 | Sixth cut (tt, ss, ff) |
|---|---|---|---|---|---|
| f2f1_tracking (tracking) | ≤ 0.3 °C | 0.233 | 0.047 | 0.340 | 1.31, 1.49, 0.89 |
| oscillator_period_spread (tracking) | ≤ 0.2 % | 0.285 | 0.187 | 0.344 | 0.23, 0.28, 0.29 |
| oscillator_extra_edges (tracking) | 0 | 0 | 0 | 0 | 0, 0, 0 |
| cfc_edge_rise, cfc_edge_fall (cfc_edge) | ≤ 30 ns | 0.19, 0.58 | 0.30, 0.20 | 0.14, 0.43 | met |
| cfc_decision_share (cfc_cell) | ≤ 5 % | 18.9 | | | 18.3, 15.5, 25.0 |
| cfc_delay_share_match (cfc_cell) | ≤ 0.1 % | 4.78 | | | 18.2, 14.5, 11.4 |
| cfc_tail_share (cfc_cell) | 0.4 to 0.6 | 0.497 | | | met |
| lock_phase (lock) | ≤ 0.5 half LSB | 1.66 | | | 0.95 |
| lock_pull (lock) | ≤ 1 quarter LSB | 0.65 | | | 0.38 |
| cfc_ratio_error (cfc_trim, samples run) | ≤ 0.4 % | 0.201 (3) | 0.243 (2) | 0.070 (2) | 0.230, 0.254, 0.154 |
| whole_ratio_vs_current (whole) | ± 8 % | | +6.7 | | +15.9, +19.4, +12.2 |
| whole_readout_drift (whole) | ± 0.2 % | | 3.09 | | −0.006, 2.74, 0.15 |
| whole_trim_fit (whole) | ≤ 1.5 codes | | 1.68 | | met |
| convert_typical, convert_corners (whole) | ≤ 1 count | | 0.12 | | 0.23, 0.04, 0.14 |

f2/f1 against I2/(4·I1) over the tracking run's temperatures (0, 20, 40, 60 and 70 °C):

| Corner | f2/f1 against I2/(4·I1) (%) |
|---|---|
| tt_27C_1v80 | −0.05, −0.08, −0.13, −0.24, −0.31 |
| ss_0C_1v62 | −0.04, −0.08, −0.13, −0.15, −0.16 |
| ff_70C_1v98 | −0.13, −0.12, −0.25, −0.33, −0.36 |

The CFC1 gain error is gone (k was 4.5 at ss). The rest grows with temperature, more than the review's copy
(0.06 % at tt, 0.2 % at ff), which kept the isolating device on NB. The isolating device is the suspected
cause, since with its gate on VSS the PS line filters the output stage's kicks for microseconds only. The two
changes have not yet been run apart. The supply, power and oscillator benches at ss and ff, and cfc_cell at
ss and ff, were not rerun on this cut.

## Output stage's gate line

The isolating device between PG and PS (0.42 × 8 µm pfet) has its gate on VSS. With its gate on NB it sat below
threshold at every corner (1.2 TΩ at ss, 0 °C), and after a supply ramp PS stood about 100 mV off PG for more
than a second. In the power-up smoke run at ff (0.8 ms from the ramp) PS followed PG within 0.9 mV while the
bias lines were still settling. The power-up runs print PS against PG at the search's start.

## gshunt

gshunt = 1e-15 is in the main configuration's [spice] options. At tt the ratio and divider benches print the
same figures in every digit with and without it (temp_error 0.62021 °C, slope 0.0092061 /°C, vds1 0.9402 %,
leakage 0.2176 %). The oscillator bench at 0 °C moved f1 from 3196.1 to 3194.6 Hz and f2 from 3087.3 to
3086.0 Hz, so f2/f1 moved by +0.005 %, about the run-to-run size of a changed step sequence.

## Trim bench sizing

The untrimmed run is sized from an estimate of the period's supply charge (225 fC at tt, 245 fC at ss,
230 fC at ff, a few percent above the measured 216 to 218, 234 to 237 and 204 to 206 fC). When a run holds
too few ring periods it is run again at 1.1 times the longest period it saw (twice the estimate if a ring
completed none), up to three times, and the later runs are sized from the untrimmed run's own periods. The
bench prints period_charge_fc. A sample took 88 to 111 CPU s at tt, 68 to 105 at ss and 100 to 122 at ff.

## Readout drift at ss

The whole bench now prints f2/f1 in windows of eight clk1 periods after cal falls, beside the trim code. At ss
on the repaired CFC every window lies within 0.15 % of the first except periods 48 to 56 after cal falls
(29.5 ms after), at +10.3 %, with the code steady at 7. That is one extra clk2 edge in the readout's second
half, which alone gives the row's 3.09 %, and not a drift or the search's last code change. Its source (the
output stage at ss or the co-simulation's step control) has not been traced yet.

## Failures met

- A subcircuit that no listed cell instantiates is dropped from signoff's netlist. A two-unit diode written
  only for the cfc_cell and cfc_edge benches stopped both with "unknown subckt". The benches now place two
  cfc_unit instances and a strap themselves (cfc_cell and cfc_edge at tt).
- lock_phase rose from 0.95 to 1.66 half LSB at tt with the mirrors by unit count and the isolating device on
  VSS (lock at tt). The lock and pull are not judged apart from those two changes yet.
- whole_trim_fit read 1.68 codes at ss (whole at ss), met on the sixth cut. It is not traced yet.

## CPU on this machine

User time of each `signoff sim` run (/usr/bin/time), in CPU seconds.

| Bench | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|
| ratio, divider | 9.3, 9.1 | | |
| oscillator | 92 | | |
| tracking | 338 | 307 | 336 |
| cfc_edge | 46 | 206 | 5 |
| cfc_cell | 111 | | |
| lock | 1,015 | | |
| whole | | 1,055 | |
| cfc_trim, a sample | 88 to 111 | 68 to 105 | 100 to 122 |
