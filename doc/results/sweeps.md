# Model temperature sweeps

These results were recorded by `make sweeps` on 2026-12-23. The model bench ran each corner's block simulations (core, trim bank and both rings, schematic CFCs, extracted core), and `python3 -m model.sweeps` then converted at every degree from 0 to 70 °C with 500 mismatch draws (seed 20261222), each draw trimmed at 0 and 60 °C on its own conversions. The counts are corrected by the residual `res`. The figures come from the model.

| Corner | N | 3σ inaccuracy (°C) | Worst draw (°C) | Search error (codes) |
|---|---|---|---|---|
| tt_27C_1v80 | 10 | 1.53 | 1.53 | 1 |
| tt_27C_1v80 | 13 | 1.27 | 1.25 | 1 |
| ss_0C_1v62 | 10 | 2.21 | 2.23 | 1 |
| ss_0C_1v62 | 13 | 1.92 | 2.04 | 1 |
| ff_70C_1v98 | 10 | 2.09 | 2.40 | 1 |
| ff_70C_1v98 | 13 | 1.78 | 1.69 | 1 |

The 3σ share of each cause alone at N = 10, in °C:

| Corner | curvature | bow | pair | vds1 | diodes | trim | delay | quantization | noise |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.61 | 0.29 | 0.06 | 0.22 | 0.10 | 0.91 | 0.00 | 0.86 | 0.20 |
| ss_0C_1v62 | 0.91 | 0.09 | 0.06 | 0.22 | 0.10 | 0.91 | 0.00 | 0.85 | 0.18 |
| ff_70C_1v98 | 0.42 | 0.34 | 0.06 | 0.22 | 0.11 | 0.94 | 0.00 | 0.88 | 0.22 |

The 3σ envelope against temperature is plotted in sweeps.png (`python3 -m model.plot`), and its values are in sweeps_envelope.csv. Each draw's worst error and where it falls are in sweeps_draws.csv. model_blocks.csv holds the block figures that the sweeps rest on.

Every corner's block data was read and swept.
