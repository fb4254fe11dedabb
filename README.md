# sultdc

sultdc is a nanowatt temperature-to-digital converter for a duty-cycled SKY130 condition-monitoring node.
Two matched nfet_01v8 devices share one gate voltage. M1 runs at a sub-thermal drain voltage of 8 mV and M2 at
about 200 mV, so their current ratio I2/I1 = 1/(1 − exp(−V_DS1/V_T)) is about 3.76 at 27 °C and rises by
0.0107 /°C. Two relaxation-oscillator current-to-frequency converters (CFCs) turn I1 and I2 into f1 and f2. At
each wake-up the controller trims CFC2 to CFC1 from one shared current, then counts f2 over 2^N periods of f1.

```
 VREF ─10k─┬─ divider: 50 diode NMOS in DNW pockets ── t1..t49 (t_k = k·ΔV)
           │   ┌─────────────────┐  ┌───────────┐
           │   │ stv_gen: M1 +   │  │ atv_gen:  │        sensor_core
           │   │ 16-device stack │  │ M2 + MB2  │
           │   └──────┬──────────┘  └────┬──────┘
           ·          I1                 I2
                ┌─────┴─────┐       ┌────┴──────┐
                │ cfc (1)   │◄─BIAS─┤ cfc (2)   │◄── TRIM[4:0]
                └─────┬─────┘       └────┬──────┘
                      CLK1               CLK2
                ┌─────┴───────────────────┴──────────┐
 PGOOD ─1k─────►│ sultdc_ctrl (SystemVerilog)        ├─ CAL, TRIM[4:0], D[15:0], RES, SAT, DONE
                └────────────────────────────────────┘
```

## Results

No row of the specification is met yet. Every row stands in signoff/pending with its reason, and CI prints
that list.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| every row | see the specification | not measured yet | none | none |

## Use

You need the sign-off command `signoff`, installed on the machine, besides ngspice, Icarus Verilog, Yosys and
the SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed items, each of them on the pending list.

| Command | What it does |
|---|---|
| `make convert` | runs the whole-circuit conversion at typical and prints its result |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in signoff/, and prints the pending list (this is what CI runs) |

Python packages: numpy, scipy, pytest and matplotlib, from PyPI.
