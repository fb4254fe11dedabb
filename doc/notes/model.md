# Model and its bench

The model (model/) turns the block simulations of one corner into the converter's reading error after the two-point trim at 0 and 60 °C. The model bench (benches/model_bench.py) runs those block simulations through the configuration's header and netlists, writes them to blocks.json in its run folder, and runs the model on them. You run it at one corner with `signoff sim signoff/sultdc.toml model --corner tt_27C_1v80` after `make cosim layout`.

## Block simulations

| Run | Deck | What the model takes from it |
|---|---|---|
| core | core and both CFCs, first point of a 2 ns transient from the kicked state at 0 to 70 °C in 5 °C steps (KLU) | I1, I2, V_DS1, VREF2 and the CFC input voltages |
| bank | CFC2's trim bank (cfc_trim) alone, 1 kHz .ac at each of the 32 codes | capacitance at each code, so each bit's weight is measured |
| noise | core with each CFC input held at its running voltage, .noise (default solver) | input-referred current noise of I1 and I2 |
| ring_t0 to ring_t70 | core and both CFCs in readout at 0, 20, 40, 60 and 70 °C, ten periods of f1 from the seventh clk1 edge | f2/f1, I2/I1 over the same window, extra clock edges, single-period spread |
| ring_trim | the same at 27 °C, the mid code first, then CFC2 at codes 0 and 31 | f2/f1 at 27 °C for the agreement row, CFC2's period change per farad of bank |

Each CFC's input current is read through a 0 V ammeter in series with its input, so the bench does not depend on the CFC's inner devices. The bank run and the ring runs name the ring's timing nodes (C1, C2) and the trim bank's subcircuit, which are the only inner names the bench uses.

## Equations

| Quantity | Equation |
|---|---|
| I2/I1, ideal | 1/(1 − exp(−V_DS1/V_T)) |
| I2/I1, kit law | c + V_T/(A_bulk·V_DS1), with A_bulk and c fitted to the core run |
| V_DS1 error | fraction δ at 27 °C that scales with V_T, applied through the kit law |
| M1/M2 threshold difference | I2/I1 · exp(−ΔV_TH/(n·V_T)) |
| CFC1 against CFC2 input diode | f2/f1 · exp(−ΔV_TH/(n·V_T)), a gain that the two-point trim mostly removes |
| cal ratio at code c | (1 + ε)/(1 + s·(C_bank(c) − C_bank(16))), ε from each ring's source and comparator offsets |
| period against current | T = Q/I + t_d, fitted to each CFC over the five ring runs |
| readout | D = 2^N·f2/f1 counted as the controller counts it, read as D/2^N/(1 + res/2^10) |

The nominal f2/f1 is I2/I1 from the core run times the transistors' (f2/f1)/(I2/I1) from the ring runs, interpolated over temperature. The bow of the CFCs therefore appears in the 3σ figure as it is simulated. The search, the residual window and the readout count come from model.controller, which follows the RTL count for count.

## Mismatch

The mismatch figures are the plan's budgets, not a mismatch run: σ(V_TH) of 0.3 mV for M1 and for M2, 2.5 % of V_DS1 from the divider and stack, 0.72 mV for one self-cascoded pfet unit of the CFC mirrors (A_VT of 5.86 mV·µm on 8.25 × 8 µm), 1.5 mV of comparator offset a cell and a 10 % spread of each ring's fixed delay. A slope factor n of 1.3 is used for both device types. The bench draws 200 sets with seed 20261222 and reads every 2 °C, and the sweeps draw 500 and read every degree.

## Figures

The 3σ figure is the largest |mean| + 3σ of the reading error over 0 to 70 °C in 1 °C steps. Each draw is trimmed at 0 and 60 °C on its own conversions, with fresh window phases and noise at each conversion. The share of each cause is the same figure with that cause alone. The resolution figure from .noise is an estimate: ngspice has no periodic noise analysis, so the input-referred noise is averaged over one period as an ideal integrator would, the mirror devices are added as shot noise, and the periods in a window are taken as independent.

## Failures met

- The first core run held both rings with their comparator inputs on VDDA. Its operating point failed gmin, true gmin and source stepping at tt, 27 °C, and the transient operating point that replaced it gave 1 µA of I1. The core is now taken from the first point of a short transient from the kicked state at each temperature, which converged at every corner (model bench, tt_27C_1v80).
- The core also failed its operating point with both CFCs' gate lines moved to VDDA through CAL, so .noise cannot use the CFCs as its load. The noise deck holds each CFC input at its running voltage instead and adds the mirrors' shot noise by equation.
- The bench script was named as the model package, and benches/cfc_trim.py puts the benches folder first on the path, so `import model` found the script, in the bench and in the test run alike. The script is benches/model_bench.py.
- numpy 2 has no trapz; the bench and the noise estimate use trapezoid.
- The count LSB is about 0.5 °C, not the plan's 0.12 °C. With CFC1 at k·I1, D = 2^N·I2/(4·I1) is near 2^N, so one count is 1/1024 of a ratio whose slope is about 0.002 /°C. Readout quantization and the quantization of res (over 2^10 periods) together take 0.8 to 0.9 °C of the 3σ figure at N = 10 at every corner.
- The tracking error from the model bench's ring runs reads 1.08, 1.39 and 1.25 °C at tt, ss and ff (sixth-cut CFC), against 1.31, 1.49 and 0.89 °C from the tracking deck it replaces. The runs differ in KLU, in the clock and input wire loads of cfc_trim's decks, and in reading the input currents at the ports rather than at the CFC's diode. Which of these moves the figure has not been traced.
