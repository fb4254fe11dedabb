# Crossings

Each block's shortest benches were run once, outside CI, where the specification's ranges cross: fast and hot
at the low supply (ff_70C_1v62), slow transistors with low passives (ss_0C_1v62_rc_low) and fast transistors
with high passives (ff_70C_1v98_rc_high). Slow and cold at the low supply is the main configuration's
ss_0C_1v62 corner. The core's benches are kept in CI as signoff/crossings.toml; the CFC benches run with
`make crossings-cfc` (signoff/extra/crossings_cfc.toml). All figures are schematic and from runs on 2026-12-23: the core's
rows with the top stack device at 32 fingers, the CFC rows on the fifth-cut CFC with the shunt described below
(`signoff sim signoff/extra/crossings_cfc.toml cfc_cell cfc_edge oscillator`, 10.4 CPU minutes in all).

| Row (bench) | Limit | ff_70C_1v62 | ss_0C_1v62_rc_low | ff_70C_1v98_rc_high |
|---|---|---|---|---|
| temp_error (ratio) | ≤ 1.0 °C | 0.47 | 0.98 | 0.46 |
| slope (ratio) | ≥ 0.009 /°C | 0.00926 | 0.00933 | 0.00915 |
| vds1_tracking (ratio) | ≤ 3 % | 1.22 | 1.12 | 0.85 |
| pocket_leakage (divider, 70 °C) | ≤ 1 % | 0.128 | 0.378 | 0.128 |
| cell low level (cfc_cell) | ≤ 50 mV | 15.1 | 16.0 | 13.7 |
| tail headroom (cfc_cell) | ≥ 118 mV | 205 | 219 | 209 |
| tail share (cfc_cell) | 0.4 to 0.6 × IIN | 0.539 | 0.566 | 0.539 |
| edge rise / fall into buf_2 (cfc_edge) | ≤ 30 ns | 0.21 / 0.13 | 0.30 / 0.19 | 0.53 / 0.45 |
| f1 and extra clock edges (oscillator) | one edge a period | 142.5 kHz, 0 | 1,988 Hz, 0 | 100.1 kHz, 0 |

The core holds every row at the crossings, with temp_error at ss and low passives as close to its limit as at
ss_0C_1v62 itself. The f1 figures at 70 °C are far above the f1_cold limit, which holds at 0 °C.

## The oscillator bench at ss with low passives

The oscillator bench first did not start at ss_0C_1v62_rc_low. The DC operating point of its kicked state
failed gmin and source stepping, and the transient operating point that ngspice put in its place left the
divider taps near 1.38 V, so the run stopped with the time step too small. The core's nodesets were not at
fault: the same failure comes and goes with a supply change of 0.1 µV or the last digit of a nodeset, and no
set of nodesets passed every such case. A shunt of 1e-15 S from every node to ground (`gshunt`, the size of
gmin) converged every case, so signoff/extra/crossings_cfc.toml now sets it. With it the bench starts at
ss_0C_1v62_rc_low and gives f1 = 1,988 Hz and f2 = 2,154 Hz with no extra clock edge (59 CPU s alone), 0.04 %
and 0.10 % from a run without the shunt that happened to converge. The ratio and divider
benches give the same figures to five digits with and without it at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98
(schematic core). The main configuration does not set the shunt yet.
