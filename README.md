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

The figures below come from one run of `.ci/run` on a fresh clone of commit 0d75d40 on 2026-12-23 (the
final commit differs from it only in this table and the pending list's reasons). It took 19 minutes of wall
time and 92 CPU minutes on eight cores, time-outs included. The core is held on its extracted layout with the
drawn pocket diodes; the CFCs, the interface cells and the wires between blocks are schematic. The Python
model and the controller's bench, reset test and flow are not built yet. Rows still open stand in
signoff/pending with their reasons, and CI prints that list; the run ends SIGNOFF OPEN.

| Row (bench) | Limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 | Source | Status |
|---|---|---|---|---|---|---|
| temp_error (ratio) | ≤ 1.0 °C | 0.62 | 0.92 | 0.43 | extracted layout | met |
| slope (ratio) | ≥ 0.009 /°C | 0.00921 | 0.00930 | 0.00914 | extracted layout | met |
| pocket_leakage (divider, 70 °C) | ≤ 1 % | 0.22 | 0.38 | 0.13 | extracted layout | met |
| vds1_tracking (ratio, own row) | ≤ 3 % | 0.94 | 1.08 | 0.81 | extracted layout | met |
| f1_cold (oscillator, 0 °C) | ≥ 500 Hz | | 1600 | | schematic | met |
| power (power) | ≤ 100 nW | 68.7 | | | schematic | met |
| cfc_ratio_error (cfc_trim, 10 samples) | ≤ 0.4 % | worst 0.51 | 5 samples timed out | worst 0.28 | schematic | open |
| convert_typical, convert_corners (whole) | ≤ 1 count | not in CI | not in CI | not in CI | | open |
| supply_sensitivity (supply, stretch) | ≤ 4 °C/V | 0.74 | 0.25 | 9.55 | schematic | printed |
| f2f1_tracking (tracking, own row) | ≤ 0.3 °C | 52.1 | 3.97 | 4.70 | schematic | open |
| lock_phase (lock, own row) | ≤ 0.5 half LSB | 4.57 | | | schematic | open |
| search_code, inaccuracy, model_agreement | model | | | | | not built |
| logic_bench, logic_reset, flow rows | logic | | | | | not built |

The whole-circuit conversion is outside CI (signoff/extra/whole.toml, `make whole`), since on the present
CFC a ring period costs several CPU seconds and one conversion from power-up takes over an hour a corner. On
the previous CFC it converted within 0.63, 0.17 and 0.38 counts at tt, ss and ff. The CFCs' comparator
decision still takes 15 to 25 % of each ramp and moves with current and temperature, so f2/f1 does not yet
track I2/I1 to the 0.3 °C the design needs, and at tt one ring gives an extra clock edge at 20 °C. The
crossings of the specification's ranges are in doc/crossings.md, the lock bench at every corner in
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
