# Crossings

Each block's shortest benches were run once, outside CI, where the specification's ranges cross: fast and hot
at the low supply (ff_70C_1v62), slow transistors with low passives (ss_0C_1v62_rc_low) and fast transistors
with high passives (ff_70C_1v98_rc_high). Slow and cold at the low supply is the main configuration's
ss_0C_1v62 corner. The core's benches are kept in CI as signoff/crossings.toml; the CFC benches run with
`make crossings-cfc` (signoff/extra/crossings_cfc.toml). All figures are schematic, from those two runs on
2026-12-23 (core with the top stack device at 32 fingers, CFC fourth cut).

| Row (bench) | Limit | ff_70C_1v62 | ss_0C_1v62_rc_low | ff_70C_1v98_rc_high |
|---|---|---|---|---|
| temp_error (ratio) | ≤ 1.0 °C | 0.47 | 0.98 | 0.46 |
| slope (ratio) | ≥ 0.009 /°C | 0.00926 | 0.00933 | 0.00915 |
| vds1_tracking (ratio) | ≤ 3 % | 1.22 | 1.12 | 0.85 |
| pocket_leakage (divider, 70 °C) | ≤ 1 % | 0.128 | 0.378 | 0.128 |
| cell low level (cfc_cell) | ≤ 50 mV | 17.6 | −1.5 | 18.0 |
| tail headroom (cfc_cell) | ≥ 118 mV | 179 | 200 | 183 |
| tail share (cfc_cell) | 0.4 to 0.6 × IIN | 0.518 | 0.535 | 0.519 |
| edge rise / fall into buf_2 (cfc_edge) | ≤ 30 ns | 0.20 / 0.13 | 0.30 / 0.18 | 0.48 / 0.42 |
| f1 and extra clock edges (oscillator) | one edge a period | 343 kHz, 0 | no start | 218 kHz, 0 |

The core holds every row at the crossings, with temp_error at ss and low passives as close to its limit as at
ss_0C_1v62 itself. The oscillator bench does not start at ss with low passives. The DC operating point of its
kicked state fails gmin and source stepping there, and the transient operating point that ngspice puts in its
place leaves the divider taps wrong (t22 at 1.37 V), so the 2 ns start stops with a time step too small on a
comparator pocket diode (CFC1's cell 1 on the fourth cut, CFC2's cell 2 with the decoupled gate lines). Raising
gminsteps, srcsteps and itl1 in the crossings configuration did not help. That case stays open in the
pending list (crossings) until the oscillator deck's nodesets or the core's carry the kicked state there. The f1 figures at 70 °C are far above the f1_cold limit, which holds at 0 °C.
