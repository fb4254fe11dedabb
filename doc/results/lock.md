# Lock bench at every corner

The lock bench (`signoff sim signoff/sultdc.toml lock --corner CORNER`, schematic) starts the two rings at
eight relative phases, in cal at the best code and in readout, and holds each start for two periods and a
nine-period window. For each phase it also runs CFC2 alone from the same starting state, and CFC1 alone from
its reference state, so that you can tell a lone ring's own start-up from the pull of the other ring. CI runs
it at tt_27C_1v80 alone; `make lock-corners` repeats ss and ff.

## Figures

Fourth-cut CFC with the 10 pF gate-line decoupling in cfc_bias, one run a corner on 2026-12-23. Half an LSB
is half the trim step that the bench fits around the best code. These two runs still used KLU, which the
bench has since dropped because it stalled at ss.

| Figure | tt_27C_1v80 | ff_70C_1v98 |
|---|---|---|
| Best code in cal | 17 | 16 |
| Trim step (% a code) | 0.581 | 0.414 |
| Cal: T1/T2 change over eight phases, raw (half LSB) | 1.72 | 2.98 |
| Cal: the same for the lone runs alone (half LSB) | 0.82 | 1.66 |
| Cal: T1/T2 beside over alone, change over eight phases (half LSB) | 2.14 | 2.94 |
| Readout temperature where f2/f1 is nearest 1 (°C) | 15.0 | 15.7 |
| Readout f2/f1 | 1.103 | 1.109 |
| Readout: T1/T2 beside over alone, change over eight phases (half LSB) | 0.66 | 0.44 |
| Same cal run at reltol 1e-5 (half LSB) | 0.42 | 0.34 |
| CFC1 beside CFC2 against alone, mean of the phases (%) | −0.09 | −0.23 |
| CFC2 beside CFC1 against alone, mean of the phases (%) | −0.10 | −0.17 |
| lock_pull (quarter LSB) | 0.71 | 2.21 |
| Extra clock edges over all runs | 0 | 0 |
| CPU time (min) | 13.9 | 13.1 |

Row lock_phase (at most 0.5 half LSB) is missed at both corners, in cal, where CFC1 runs on CFC2's gate line.
In readout, where each converter has its own line and f2/f1 stays near 1.1, the change is near the limit.
Row lock_pull (at most one quarter LSB) holds at tt and is missed at ff. ss_0C_1v62 has not run through on this
cut. Without KLU its untrimmed run and code windows took 38 to 71 CPU s and found code 16 at 0.71 % a code,
but the first phase run had not finished after 8.5 CPU minutes.

## Reading the figures

A lone ring's single periods follow a pattern of four to five periods after the kick, so its mean over nine
periods still depends on its starting state (the lone row above). The paired figure divides that out, and
what remains is the coupling through the gate line that both converters share in cal (doc/failures.md, "The
two rings pull each other through the shared gate line"). The tolerance run moves by 0.3 to 0.4 half LSB,
so part of the change at each corner is numerical, and a figure below about 0.5 half LSB cannot be resolved
at the configuration's reltol of 1e-4.
