# sultdc

sultdc is a nanowatt temperature-to-digital converter for a duty-cycled SKY130 condition-monitoring node.
Two matched nfet_01v8 devices share one gate voltage. M1 runs at a sub-thermal drain voltage of 8 mV and M2 at
about 160 mV, so their current ratio I2/I1 = 1/(1 − exp(−V_DS1/V_T)) rises with absolute temperature (about
4.1 at 27 °C on the kit's models, which follow the equation only roughly at 8 mV). Two relaxation-oscillator
current-to-frequency converters (CFCs) turn I1 and I2 into f1 and f2. At each wake-up the controller trims CFC2
to CFC1 from one shared current, then counts f2 over 2^N periods of f1.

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

The figures below come from one full `signoff run signoff/sultdc.toml` on a clean clone, run by `make test`,
on the schematic with estimated wire loads. The core is not drawn yet, so no figure
comes from an extracted layout, and the model does not exist yet. Rows still open stand in signoff/pending
with their reasons, and CI prints that list. The run's spec check took 52 minutes on eight cores, most of it
in the three whole-circuit runs (about 37 minutes at tt and 45 at ss).

| Row | Limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 | Status |
|---|---|---|---|---|---|
| temp_error (ratio, schematic) | ≤ 1.0 °C | 0.52 °C | 0.79 °C | 0.35 °C | met on the schematic; the row asks for the extracted layout |
| slope (ratio, schematic) | ≥ 0.009 /°C | 0.00903 | 0.00912 | 0.00897 | unmet at ff after three attempts |
| pocket_leakage (divider at 70 °C) | ≤ 1 % | 0.080 % | 0.138 % | 0.047 % | met |
| f1_cold (oscillator at 0 °C) | ≥ 500 Hz | | 581 Hz | | met |
| convert_typical (whole) | ≤ 1 count | 0.63 (274 against 274.63) | | | met |
| convert_corners (whole) | ≤ 1 count | 0.63 | run void | 0.59 | open at ss |
| cfc_ratio_error (cfc_trim) | ≤ 0.4 % | no figure | no figure | no figure | open |
| power (power bench) | ≤ 100 nW | no figure | | | open |
| vds1_tracking (ratio, own row) | ≤ 3 % | 0.54 % | 0.67 % | 0.44 % | met |
| search_code, inaccuracy, model_agreement | model | | | | not built |
| supply_sensitivity (stretch) | ≤ 4 °C/V | not measured | | | open |

At typical the whole-circuit run trims CFC2 to code 00011 with res = 1 and sat = 0, reads D = 274 over 64
periods of f1, and is judged against 64·f2/f1 = 274.63 from the same run's clock periods. Its own checks of
the calibration path read: no trim window out of order, a step of 0.50 % of the clk2 period a code, f2/f1 in
cal 5.7 % from 1 at the final code (a 16-period window resolves 6.25 %), the readout 4.8 % from I2/I1 = 4.095
of the same core, and a drift of 0.15 % across the readout. At ff_70C_1v98 the same run trims to code 00110
and reads 287 against 287.59. Measured on the core (ratio bench, schematic), I1 is 1.38 nA at tt, 27 °C and
197 pA at ss, 0 °C, so K is 7.0, and I2/I1 is 4.10 at 27 °C.

## Use

You need the sign-off command `signoff`, installed on the machine, besides ngspice (with XSPICE and d_cosim),
Icarus Verilog and the SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has failed items, each of them on the pending list (signoff/pending), which CI
prints.

| Command | What it does |
|---|---|
| `make convert` | builds the co-simulated controller and runs the whole-circuit conversion at typical, printing its trim code, res, sat, readout and the 64·f2/f1 it is judged against |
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
| signoff/ | the configurations, the copied limits and the pending list |
| doc/ | the design review table and the design failures |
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
