# Lock bench at every corner

The lock bench (`signoff sim signoff/sultdc.toml lock --corner CORNER`, schematic, CFC third cut) was run once
at each corner on 2026-12-23. CI runs it at tt_27C_1v80 alone; `make lock-corners` repeats ss and ff. T1/T2 is
taken on each ring's first timing capacitor over five periods after two start-up periods.

| Figure | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|
| Best code in cal | 16 | 16 | 15 |
| Trim step (% a code) | 0.58 | 0.56 | 0.23 |
| T1/T2 change over eight phases, cal (half LSB) | 3.07 | 10.4 | 10.3 |
| Readout temperature where f2/f1 is nearest 1 (°C) | 14.0 | 13.1 | 14.2 |
| Readout f2/f1 | 1.055 | 1.058 | 1.056 |
| T1/T2 change over eight phases, readout (half LSB) | 3.37 | 15.1 | 2.69 |
| Same cal run at reltol 1e-5 (half LSB) | 0.085 | 0.58 | 0.19 |
| CFC1 beside CFC2 against alone (%) | −0.33 | −0.19 | −0.79 |
| CFC2 beside CFC1 against alone (%) | −0.11 | −0.45 | −0.62 |
| Extra clock edges over all runs | 4 | 17 | 0 |

The row lock_phase (at most 0.5 half LSB) is missed at every corner. At tt and ff the tighter tolerance moves
the figure by a fraction of a half LSB, so the phase dependence is not numerical. At ff the rings give single
clock edges and each ring runs 0.6 to 0.8 % faster beside the other than alone, which points to coupling
through the shared bias line or VREF2. At ss the extra clock edges of the third cut dominate.
