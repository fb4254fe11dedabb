# sultdc

sultdc is a nanowatt temperature-to-digital converter for a duty-cycled SKY130 condition-monitoring node.
Two matched nfet_01v8 devices share one gate voltage. M1 runs at a sub-thermal drain voltage of 8 mV and M2 at
about 160 mV, so their current ratio I2/I1 = 1/(1 − exp(−V_DS1/V_T)) rises with absolute temperature (about
4.1 at 27 °C on the kit's models, which follow the equation only roughly at 8 mV). Two relaxation-oscillator
current-to-frequency converters (CFCs) turn I1 and I2 into f1 and f2. CFC1 (cfc_k4) has four times the current
gain of CFC2 (cfc), so that both rings run near one current in readout. At each wake-up the controller trims
CFC2 to CFC1 from one shared current, then counts f2 over 2^N periods of f1, so D = 2^N·I2/(4·I1).

```
 VREF ─10k─┬─ divider: 50 native NMOS in DNW pockets ── t1..t49 (t_k = k·ΔV)
           │        │VB=t30  │t31..t46   │VA=VREF     │VREF2=t47
           │   ┌────┴────────┴───┐  ┌────┴──────┐     │
           │   │ stv_gen: M1 +   │  │ atv_gen:  │     │   sensor_core
           │   │ 16-device stack │  │ M2 + MB2  │     │
           │   └──────┬──────────┘  └────┬──────┘     │
           ·          I1                 I2           │
                ┌─────┴─────┐       ┌────┴──────┐     │
                │ cfc (1)   │◄─BIAS─┤ cfc (2)   │◄────┘
 CAL ──────────►│ trim=10000│       │ trim T[4:0]◄──────────┐
                └─────┬─────┘       └────┬──────┘           │
                      CLK1               CLK2               │
                ┌─────┴───────────────────┴──────────┐      │
 PGOOD ─1k─────►│ sultdc_ctrl (SystemVerilog)        ├─CAL, TRIM[4:0]
                └──────────── D[15:0], RES, SAT, DONE┘
```

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit 00851a3 on 2026-12-23 (the final
commit differs from it only in documents). It took 20.5 minutes of wall time and 114 CPU minutes on eight cores.
The core is held on its extracted layout with the drawn pocket diodes; the CFCs, the interface cells and the
wires between blocks are schematic. The Python model and the controller's bench, reset test and flow are not
built yet. Rows still open stand in signoff/pending with their reasons, and CI prints that list; the run ends
SIGNOFF OPEN.

| Row (bench) | Limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 | Source | Status |
|---|---|---|---|---|---|---|
| temp_error (ratio) | ≤ 1.0 °C | 0.62 | 0.92 | 0.43 | extracted layout | met |
| slope (ratio) | ≥ 0.009 /°C | 0.00921 | 0.00930 | 0.00914 | extracted layout | met |
| pocket_leakage (divider, 70 °C) | ≤ 1 % | 0.22 | 0.38 | 0.13 | extracted layout | met |
| vds1_tracking (ratio, own row) | ≤ 3 % | 0.94 | 1.08 | 0.81 | extracted layout | met |
| f1_cold (oscillator, 0 °C) | ≥ 500 Hz | | 1561 | | schematic | met |
| power (power) | ≤ 100 nW | 75.6 | | | schematic | met |
| cfc_ratio_error (cfc_trim, worst of 10 samples) | ≤ 0.4 % | 0.230 | 0.254, 2 samples without a figure | 0.154, 3 samples without a figure | schematic | open |
| convert_typical, convert_corners (whole) | ≤ 1 count | 0.23 | 0.04 | 0.14 | schematic | met from power-good (see below) |
| supply_sensitivity (supply, stretch) | ≤ 4 °C/V | 1.02 | 0.52 | 1.81 | schematic | printed |
| f2f1_tracking (tracking, own row) | ≤ 0.3 °C | 1.31 | 1.49 | 0.89 | schematic | open |
| oscillator_period_spread (tracking, own row) | ≤ 0.2 % | 0.23 | 0.28 | 0.29 | schematic | open |
| cfc_decision_share (cfc_cell, own row) | ≤ 5 % | 18.3 | 15.5 | 25.0 | schematic | open |
| lock_phase (lock, own row) | ≤ 0.5 half LSB | 0.95 | | | schematic | open |
| lock_pull (lock, own row) | ≤ 1 quarter LSB | 0.38 | | | schematic | met |
| whole_readout_drift (whole, own row) | ≤ 0.2 % | −0.006 | 2.74 | 0.15 | schematic | open at ss |
| whole_ratio_vs_current (whole, own row) | ≤ 8 % | 15.9 | 19.4 | 12.2 | schematic | open |
| start_margin (settle, own row) | ≥ 0 periods | 1397 | 1032 | 1367 | schematic | met |
| search_code, inaccuracy, model_agreement | model | | | | | not built |
| logic_bench, logic_reset, flow rows | logic | | | | | not built |

Margins follow from the limits in the second column. Five of the thirty trim samples gave no figure: three
at ff, whose untrimmed run was sized for the fifth cut's shorter period, and two at ss, whose kicked operating
point failed on both solvers (doc/failures.md). The whole bench starts the analog top from its DC
operating point with one cell of each ring kicked and raises power-good four cal periods later, so the
conversion rows hold from power-good, not from a supply ramp (pending row whole_power_up). A supply ramp costs
hundreds of CPU seconds before the rings reach their cal period and the divider then needs up to 520 cal
periods, which the settle bench holds against START. The start-up bench (`make startup`, outside CI, results in
doc/results/startup.md, run on the fifth cut) shows both rings starting from the ramp at every corner, with a
few extra edges at ss and ff while each comparator's reference climbs through its filter.

The sixth cut of the CFCs shares one charging source a ring, steered between its cells, which took most of
the temperature bow out of f2/f1 (3.6 °C on the fifth cut) and halved the pull between the rings. The
comparator decision still takes 15 to 25 % of each ramp, which leaves about 1 °C of f2/f1 tracking error.
The crossings of the specification's ranges are in doc/crossings.md, the lock bench at its corners in
doc/results/lock.md, and the design failures with their attempts in doc/failures.md.

## Use

You need the sign-off command `signoff`, installed on the machine, besides ngspice (with XSPICE and d_cosim),
Icarus Verilog and the SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failed items, each of them on the pending list (signoff/pending), which CI
prints.

| Command | What it does |
|---|---|
| `make convert` | builds the co-simulated controller and the drawn core, and runs the whole-circuit conversion at typical, printing its trim code, res, sat, readout and the 64·f2/f1 it is judged against |
| `make whole` | the whole-circuit conversion at every corner, one after the other (CI runs it within `signoff run`) |
| `make startup` | the start-up bench at every corner: the whole analog top from a supply ramp (signoff/extra/startup.toml), outside CI |
| `make lock-corners` | the lock bench at ss and ff, which CI leaves out |
| `make crossings-cfc` | the CFC benches at the crossings of the specification's ranges (signoff/extra/crossings_cfc.toml) |
| `make layout` | draws sensor_core into build/layout/sensor_core.gds and writes its extraction with the drawn pocket diodes to build/extracted/sensor_core_pockets.spice |
| `$PYTHON_EXE layout/picture.py` | draws doc/sensor_core_layout.png from the built GDS |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in signoff/, and prints the pending list (this is what CI runs) |

Python packages: numpy, scipy, pytest and matplotlib, from PyPI.

## Files

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block (divider, stv_gen, atv_gen, sensor_core, cfc) and the top level sultdc_analog.spice |
| benches/ | one ngspice deck a bench, named as in the rows, with the post scripts and the shared clock measurements |
| rtl/, sim/ | the controller and its d_cosim wrapper |
| layout/ | the sensor_core drawing script, its pocket extraction and its picture |
| signoff/ | the configurations run by CI (sultdc, sensor_core, crossings), the copied limits, the pending list, and extra/ with the configurations run outside CI |
| doc/ | the design review table, the design failures, the crossings and results/ (recorded runs outside CI) |
| tests/ | pytest tests of the measurements and the smoke test; cases/ and faults/ hold inputs written here |

## The drawn core

sensor_core is drawn flat by layout/sensor_core.py (klayout.db). M1 and M2 share one row of 420 fingers in
ABBA order with a dummy finger at each end, over a substrate tap on VSS. MB2 and the 16 stack devices sit to
one side in a deep n-well, each folded into rows of at most 30 fingers in its own pocket, with a body tap
strip under every pair of rows. The 50 native divider stages form one row of pockets in a second deep n-well
under a thick-oxide marker. Routes between the groups run on metal 3 (vertical) and metal 4 (horizontal).

Magic's sky130 deck extracts no p-well to deep n-well junction, so layout/pockets.py measures every drawn
pocket (area and perimeter of each hole in the n-well inside deep n-well), traces its tap to a labelled net,
and appends its pw2dn diode to Magic's netlist under the schematic diode's name. `signoff run
signoff/sensor_core.toml` checks the block alone, and `$PYTHON_EXE layout/pockets.py --check` compares the
drawn pockets with the schematic's diodes.

![sensor_core layout](doc/sensor_core_layout.png)

## Simulation notes

Every bench zeroes the series resistance of the kit's pocket diodes before its first analysis. As the kit is
loaded for sign-off, that resistance is about 1e-10 Ω, and its conductance swamps the picoampere currents of the
divider and the stack in double precision. The configuration sets gmin and abstol to 1e-15, since ngspice's
defaults add more current to each pocket than it leaks.
