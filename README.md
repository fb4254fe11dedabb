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

The figures below come from one run of `.ci/run` on a fresh clone of commit 7894c71 on 2026-12-24, with an
empty HOME and CI=true. The CFCs (mirrors by unit count) and the interface cells are schematic, and the core is
its extracted layout with the drawn pocket diodes. The [datasheet](doc/datasheet.md) gives every row with its
margin. Rows still open stand in signoff/pending with their reasons, CI prints that list, and the run ends
SIGNOFF OPEN.

| Row (bench) | Limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 | View | Status |
|---|---|---|---|---|---|---|
| temp_error (ratio) | ≤ 1.0 °C | 0.62 | 0.92 | 0.43 | extracted layout | met |
| slope (ratio) | ≥ 0.009 /°C | 0.00921 | 0.00930 | 0.00914 | extracted layout | met |
| f1_cold (oscillator, 0 °C) | ≥ 500 Hz | | 1663 | | schematic | met |
| cfc_ratio_error (cfc_trim, worst of 10 samples) | ≤ 0.4 % | 0.201 | 0.243 | 0.208 | schematic | met, 30 of 30 |
| search_code (model) | ≤ 1 code | 1 | 1 | 1 | model | met |
| power (power): analog top, controller, total | ≤ 100 nW | 73.5, 15.5, 89.0 | | | schematic analog top, routed controller at transistor level | met |
| inaccuracy (model, N = 10) | ≤ 2.0 °C | 1.70 | 2.25 | 1.98 | model | open at ss (and at ff in make sweeps) |
| inaccuracy_stretch (model) | ≤ 1.0 °C | 1.70 | 2.25 | 1.98 | model | stretch, printed |
| supply_sensitivity (supply) | ≤ 4 °C/V | 3.21 | 2.89 | 3.62 | schematic | stretch, met |
| model_agreement (model) | ≤ 1 % | 0.027 | 0.011 | 0.035 | model and schematic | met |
| convert_typical, convert_corners (whole) | ≤ 1 count | 0.17 | 0.12 | 0.30 | schematic, logic in co-simulation | met |
| logic_bench (logic) | 0 failures | 0 of 33 cases | | | logic | met |
| logic_reset (reset) | 0 outputs | 0 | | | logic | met |
| flow_violations, flow_setup, flow_hold (flow) | 0, ≥ 0 ns, ≥ 0 ns | 0, 796.1, 0.15 | | | routed controller, slow and fast | met |
| pocket_leakage (divider, 70 °C) | ≤ 1 % | 0.22 | 0.38 | 0.13 | extracted layout | met |
| f2f1_tracking (model, own row) | ≤ 0.3 °C | 0.280 | 0.097 | 0.345 | schematic | open at ff |
| oscillator_period_spread (model, own row) | ≤ 0.2 % | 0.241 | 0.186 | 0.394 | schematic | open at tt and ff |
| cfc_decision_share (cfc_cell, own row) | ≤ 5 % | 18.9 | 16.1 | 25.6 | schematic | open |
| lock_phase, lock_pull (lock, own rows) | ≤ 0.5 half LSB, ≤ 1 quarter LSB | 1.90, 0.49 | | | schematic | lock_phase open |
| whole_ratio_vs_current (whole, own row) | ± 8 % | 5.1 | 6.7 | 3.1 | schematic | met |
| whole_trim_fit (whole, own row) | ≤ 1.5 codes | 0.08 | 1.68 | 0.08 | schematic | open at ss |
| whole_readout_drift (whole, own row) | ± 0.2 % | −0.011 | 3.09 | 0.037 | schematic | open at ss, one extra clk2 edge |

On the model bench the 3σ figure comes from 200 mismatch draws (seed 20261222) of the plan's mismatch budgets,
each trimmed at 0 and 60 °C. At N = 10 one count is about 0.4 °C, and the quantization of the readout and of res takes about
0.9 °C each of the 3σ figure, so the row misses at ss and holds at N = 13 (1.97 °C). The resolution estimate from
.noise is 0.04 °C rms at N = 10 (an estimate, since ngspice has no periodic noise analysis).

The supply bench forms the reading as the datasheet's D'/2^N does, the readout f2/f1 over the cal f2/f1 at
code 16 and the same supply, each over twenty ring periods from CFC1's twelfth, at 1.62, 1.80 and 1.98 V. It
divides the reading's peak-to-peak change by the slope of f2/f1 from a readout run ten degrees toward 35 °C
(0.00225, 0.00225 and 0.00235 /°C at tt, ss and ff) and by 0.36 V. The readout f2/f1 alone moves 1.47, 1.22
and 3.50 °C/V. The rest at tt and ss is the cal window's f2/f1, which moved by up to 0.19 % between supplies
where the two rings pull each other through their shared gate line in cal (lock_phase). The row holds with
0.38 °C/V of margin at ff.

The power row counts everything on VDDA. The analog top is its schematic with the extracted core, and the
controller is its routed netlist at transistor level, run at the ring periods that the analog run measures.
At typical over an N = 10 conversion the analog top draws 73.5 nW and the controller 15.5 nW (2.5 nW of it
leakage), 89.0 nW in all, 11.0 nW under the limit. The controller's figure weights transistor-level windows of
each state of the conversion, and a continuous run of 64 periods across a search window's turn agreed with
that weighting within 5.3 % (doc/results/controller_power.md).

That CI run exited 0 with SIGNOFF OPEN after 48.3 minutes of wall time and 280 CPU minutes (16,646 s user and
158 s system) on eight cores, with every bench under its time limit. Its longest runs were the whole bench at
ss (26.7 minutes), the power bench (25.0 minutes, 37.8 CPU minutes by its own count), lock (19.5) and supply
(18.6 at tt), and the time limits now stand at three times or more of each. CI is over its aim of 120 CPU
minutes, and the ring's cost, the controller's transistor-level windows and the supply bench's seven ring runs
a corner set that (pending row ci_cpu). The CI run of commit 0348db0 gave the same figures but for supply, on that
bench's earlier form, and took 200 CPU minutes. The CI run of commit c03f2b0, before the
power bench counted the controller and before its clocks were gated, gave the same figures but for power, flow
and supply and took 172 CPU minutes. An earlier CI run of commit 1a9141e, whose ratio
bench still loaded I1 and I2 with width-ratioed diode copies, gave the same figures but for temp_error (0.620,
0.924 and 0.430 °C) and took 177 CPU minutes. The same benches run one at a time by `signoff sim` gave the same
figures, except lock_phase and lock_pull (1.66 and 0.65).

Start-up from a supply ramp is shown outside CI by `make powerup` (doc/results/powerup.md): the whole analog
top and the controller with its own START of 1,536 converted to within 0.52, 0.33 and 0.31 counts at tt, ss and
ff, with no extra clock edge from the search's start on. The whole bench in CI starts from the kicked operating
point with a START of 16, so its conversion rows hold from power-good. Each output stage's gate line sits 0.9 to
8.8 mV off its diode line after the ramp, over the 0.3 mV that the power-up configuration asks for (pending row powerup_gate_line).

## Use

You need the sign-off command `signoff`, installed on the machine, besides ngspice (with XSPICE and d_cosim),
Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under $FLOW_HOME, and
the SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failed items, each of them on the pending list (signoff/pending), which CI
prints.

| Command | What it does |
|---|---|
| `make convert` | builds the co-simulated controller and the drawn core, and runs the whole-circuit conversion at typical, printing its trim code, res, sat, readout and the 64·f2/f1 it is judged against |
| `make whole` | the whole-circuit conversion at every corner, one after the other (CI runs it within `signoff run`) |
| `make powerup` | the whole analog top and the controller with the RTL's START from a supply ramp to a latched count at every corner (signoff/extra/powerup.toml), outside CI, one to two CPU hours a corner on three cores |
| `python3 scripts/record_controller_power.py` | the power bench at typical with a continuous 64-period run of the controller beside its state windows, recorded in doc/results/controller_power.md |
| `make sweeps` | the model bench's block runs at every corner, then the model from 0 to 70 °C in 1 °C steps at N = 10 and 13 with 500 mismatch draws, recorded in doc/results/sweeps.md |
| `make logic`, `make reset`, `make flow` | the controller's self-checking bench and reset test in Icarus, and its run through the stock OpenROAD flow for sky130hd at the slow and fast corners |
| `make startup` | the start-up bench at every corner: the whole analog top from a supply ramp (signoff/extra/startup.toml), outside CI |
| `make lock-corners` | the lock bench at ss and ff, which CI leaves out |
| `make crossings-cfc` | the CFC benches at the crossings of the specification's ranges (signoff/extra/crossings_cfc.toml) |
| `make layout` | draws sensor_core into build/layout/sensor_core.gds and writes its extraction with the drawn pocket diodes to build/extracted/sensor_core_pockets.spice |
| `$PYTHON_EXE layout/picture.py` | draws doc/sensor_core_layout.png from the built GDS |
| `python3 scripts/record_ratio.py`, `python3 scripts/record_model_blocks.py`, `python3 scripts/datasheet_plots.py` | record the ratio sweeps and the model bench's ring and trim-bank figures under doc/results, then draw the datasheet's plots into doc/figures |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in signoff/, and prints the pending list (this is what CI runs) |

Python packages: numpy, scipy, pytest and matplotlib, from PyPI.

## Files

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block (divider, stv_gen, atv_gen, sensor_core, cfc) and the top level sultdc_analog.spice |
| benches/ | one ngspice deck a bench, named as in the rows, with the post scripts and the shared clock measurements |
| rtl/, sim/ | the controller, its d_cosim wrapper, its self-checking testbench and its reset test |
| model/ | the Python model: the sensing law, the CFCs, the controller's search count for count, mismatch and the temperature sweeps |
| flow/ | the controller's OpenROAD flow configuration, constraints and per-corner timing script |
| scripts/ | the co-simulation build and the generators of the recorded results and the datasheet's plots |
| layout/ | the sensor_core drawing script, its pocket extraction and its picture |
| signoff/ | the configurations run by CI (sultdc, sensor_core, crossings), the copied limits, the pending list, and extra/ with the configurations run outside CI |
| doc/ | the datasheet, the design review table, the design failures, the crossings, figures/ (the datasheet's plots) and results/ (recorded runs outside CI) |
| tests/ | pytest tests of the measurements, the model, the flow parser and the smoke test; cases/ and faults/ hold inputs written here |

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
