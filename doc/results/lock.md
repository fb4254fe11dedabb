# Lock bench at every corner

The lock bench (`signoff sim signoff/sultdc.toml lock --corner CORNER`, schematic) starts the two rings at
eight relative phases, in cal at the best code and in readout, and holds each start for two periods and a
nine-period window. For each phase it also runs CFC2 alone from the same starting state, and CFC1 alone from
its reference state, so that you can tell a lone ring's own start-up from the pull of the other ring. CI runs
it at tt_27C_1v80 alone; `make lock-corners` repeats ss and ff.

## Figures

The fourth-cut CFC with the 10 pF gate-line decoupling in cfc_bias, run on 2026-12-23. Half an LSB is half the
trim step that the bench fits around the best code.

| Figure | tt_27C_1v80 | ff_70C_1v98 |
|---|---|---|
| Best code in cal | 17 | 16 |
| Trim step (% a code) | 0.581 | 0.414 |
| T1/T2 change over eight phases, cal, raw (half LSB) | 1.72 | 2.98 |
| The same for the lone runs of the same starting states (half LSB) | 0.82 | 1.66 |
| T1/T2 beside over T1/T2 alone, change over eight phases, cal (half LSB) | 2.14 | 2.94 |

The figures above come from cal runs whose readout half stopped on CFC1's lone run (see doc/failures.md);
the full runs are listed below as they finish.

## Reading the figures

Row lock_phase holds the largest change of T1/T2 beside each other over T1/T2 of the same starting states
alone, in cal or readout, at 0.5 half LSB. Row lock_pull holds the larger of the two rings' mean period
change beside the other against alone, at a quarter LSB. A lone ring's single periods follow a pattern of
four to five periods after the kick, so its mean over nine periods still depends on its starting state by
about 0.25 % at tt. The paired figure removes that, and what remains is the coupling through the gate line
that both converters share in cal (doc/failures.md, "The two rings pull each other through the shared gate
line").

ss_0C_1v62 has not been run on this cut: one transient of the bench at ss ran past 5 CPU minutes.
