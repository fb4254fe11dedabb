# Model temperature sweeps

These results were recorded by `make sweeps` on 2026-12-23. The model bench ran each corner's block simulations (core, trim bank and both rings, schematic CFCs, extracted core), and `python3 -m model.sweeps` then converted at every degree from 0 to 70 °C with 500 mismatch draws (seed 20261222), each draw trimmed at 0 and 60 °C on its own conversions. The counts are corrected by the residual `res`. The figures come from the model.

| Corner | N | 3σ inaccuracy (°C) | Worst draw (°C) | Search error (codes) |
|---|---|---|---|---|
| tt_27C_1v80 | 10 | 3.00 | 3.31 | 1 |
| tt_27C_1v80 | 13 | 2.76 | 2.79 | 1 |
| ss_0C_1v62 | 10 | 3.50 | 3.76 | 1 |
| ss_0C_1v62 | 13 | 3.21 | 3.23 | 1 |
| ff_70C_1v98 | 10 | 3.27 | 3.28 | 1 |
| ff_70C_1v98 | 13 | 2.94 | 3.17 | 1 |

The 3σ share of each cause alone at N = 10, in °C:

| Corner | curvature | bow | pair | vds1 | diodes | trim | delay | quantization | noise |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.61 | 1.08 | 0.06 | 0.22 | 0.10 | 0.94 | 0.00 | 0.80 | 0.20 |
| ss_0C_1v62 | 0.91 | 1.36 | 0.06 | 0.22 | 0.10 | 0.91 | 0.00 | 0.76 | 0.18 |
| ff_70C_1v98 | 0.43 | 1.16 | 0.06 | 0.22 | 0.11 | 0.91 | 0.00 | 0.77 | 0.21 |

The 3σ envelope against temperature is plotted in sweeps.png (`python3 -m model.plot`), and its values are in sweeps_envelope.csv. Each draw's worst error and where it falls are in sweeps_draws.csv. model_blocks.csv holds the block figures that the sweeps rest on.

Every corner's block data was read and swept.
