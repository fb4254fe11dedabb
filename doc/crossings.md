# Crossings

Each block's shortest benches run where the specification's ranges cross: fast and hot at the low supply
(ff_70C_1v62), slow transistors with low passives (ss_0C_1v62_rc_low) and fast transistors with high passives
(ff_70C_1v98_rc_high). Slow and cold at the low supply is the main configuration's ss_0C_1v62 corner. A fourth
crossing, ss_0C_1v62_leak2, runs the core at ss with every pocket junction at twice the kit's saturation
currents, since the stack pockets' leakage sets temp_error there.

The core's benches are kept in CI as signoff/crossings.toml, and the CFC benches run with `make crossings-cfc`
(signoff/extra/crossings_cfc.toml). Both configurations set gshunt = 1e-15, as the main one does. All figures are
schematic, from `signoff run signoff/crossings.toml` and `signoff run signoff/extra/crossings_cfc.toml` on
2026-12-23, the CFC rows on the CFC with its mirrors by unit count (crossings_cfc took 14.6 CPU minutes).

| Row (bench) | Limit | ff_70C_1v62 | ss_0C_1v62_rc_low | ff_70C_1v98_rc_high | ss_0C_1v62_leak2 |
|---|---|---|---|---|---|
| temp_error (ratio) | ≤ 1.0 °C | 0.45 | 0.95 | 0.44 | 1.79 |
| slope (ratio) | ≥ 0.009 /°C | 0.00924 | 0.00931 | 0.00914 | 0.00943 |
| vds1_tracking (ratio) | ≤ 3 % | 1.17 | 1.08 | 0.81 | 1.05 |
| pocket_leakage (divider, 70 °C) | ≤ 1 % | 0.128 | 0.378 | 0.128 | not scaled |
| cell low level (cfc_cell) | ≤ 50 mV | −2.8 | −0.8 | −4.9 | |
| tail headroom (cfc_cell) | ≥ 118 mV | 208 | 223 | 212 | |
| tail share (cfc_cell) | 0.4 to 0.6 × IIN | 0.493 | 0.497 | 0.493 | |
| edge rise / fall into buf_2 (cfc_edge) | ≤ 30 ns | 0.21 / 0.48 | 0.20 / 0.18 | 0.54 / 0.45 | |
| f1 and extra clock edges (oscillator) | one edge a period | 122.1 kHz, 0 | 2,079 Hz, 0 | 96.3 kHz, 0 | |

Every row holds at the three range crossings. temp_error at ss with low passives is as close to its limit as
at ss_0C_1v62 itself, and with the pocket junctions at twice the kit's currents it reads 1.79 °C, over the
limit (pending row crossings:spec:temp_error). The divider bench does not scale the junctions, so its
pocket_leakage at ss_0C_1v62_leak2 is the kit's own. The f1 figures at 70 °C lie far above the f1_cold limit,
which holds at 0 °C. The cell's low level lies a few millivolts below VSS while its capacitor charges.

## The oscillator bench at ss with low passives

The oscillator bench first did not start at ss_0C_1v62_rc_low. The DC operating point of its kicked state
failed gmin and source stepping, and ngspice's transient operating point left the divider taps near 1.38 V.
The failure came and went with a supply change of 0.1 µV or the last digit of a nodeset, and no set of
nodesets passed every such case. A shunt of 1e-15 S from every node to ground (`gshunt`, the size of gmin)
converged every case, and the ratio and divider benches give the same figures to five digits with and
without it at tt_27C_1v80, ss_0C_1v62 and ff_70C_1v98.
