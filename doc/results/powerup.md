# Power-up to a calibrated count

The power-up bench (benches/powerup.sp) runs the whole analog top and the co-simulated controller from zero
supply to a latched count. VDDA and V_REF ramp together from 0 to their corner values in 200 µs, and
power-good rises 200 µs after the ramp ends. The controller is the RTL with its own START of 1,536 cal
periods (the whole bench's wrapper, sim/ctrl_cosim.sv, built with its START parameter at 1,536; the runs below used a copy of that wrapper with the same START), with
the whole bench's 16-period search windows, SETTLE of 16 and 64-period readout. Nothing is kicked: the
operating point at zero supply is trivial, and the rings start on their own during the ramp. The core is its
extracted layout with the drawn pocket diodes, and the CFCs are schematic.

The transient is never stopped inside the co-simulation. It runs to a stop time computed from each corner's
cal period (600, 75 and 7.8 µs at ss, tt and ff): reset, START, six windows of 22 periods, then SETTLE and the
readout at 1.2 times the cal period, with 12 % to spare. The step limit is 1/800 of the cal period, as in the
ring benches. The controller's outputs stand at their full level from time zero, since its bridges have no
supply of their own.

You run it at every corner with `make powerup` (signoff/extra/powerup.toml, outside CI, three cores), or at one
corner with

    make build/cosim/ctrl_powerup.vvp layout
    signoff sim signoff/extra/powerup.toml powerup --corner CORNER -j 1 --out build/powerup/CORNER

Each corner takes about one to two CPU hours (about 1,900 cal periods at 1.8 to 2.6 CPU s each). The post
script (benches/powerup_post.py) prints the figures below from the run's record.

| Figure | Meaning |
|---|---|
| trim_code | Trim code held when cal falls for the last time |
| readout_count, ratio_64, count_error | Latched count, 64 f2/f1 over the same readout window, and their difference |
| ratio_vs_current_pct | Readout f2/f1 against I2/(4 I1) over the readout window |
| ps_offset1_search_mv, ps_offset2_search_mv | Each CFC's output-stage gate line PS against its diode line PG at the search's start (the clk1 edge 2 + START after power-good) |
| ps_offset1_done_mv, ps_offset2_done_mv | The same at done |
| extra_edges, extra_edges_search | Clock edges other than exactly one in each ring period, both rings, over the whole run and from the search's start |
| good_ms, search_ms, done_ms, stop_ms | Times of power-good, the search's start, done and the run's end |

The rows in signoff/extra/powerup.toml ask for a count within one of 64 f2/f1, PS within 0.3 mV of PG at the
search's start, and no extra clock edge from the search's start on.

## Figures

Repaired CFC (mirrors by unit count, output stage's isolating device with its gate on VSS), gshunt = 1e-15,
one `signoff sim signoff/extra/powerup.toml powerup --corner C -j 1` run a corner, started on 2026-12-23 at
15:56 UTC. CPU is the user time of each run.

| Figure | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|
| Trim code, res, sat | 7, 1, 0 | 11, 0, 0 | 7, 0, 0 |
| Readout count against 64 f2/f1 | 68 against 68.516 | 64 against 63.672 | 74 against 74.310 |
| Count error (limit 1) | 0.52 | 0.33 | 0.31 |
| Readout f2/f1 against I2/(4 I1) | +2.44 % | −0.94 % | +1.98 % |
| PS − PG at the search's start, CFC1 and CFC2 (limit ± 0.3 mV) | −4.10, +2.81 mV | −2.12, +0.91 mV | −8.78, −8.78 mV |
| PS − PG at done, CFC1 and CFC2 | −4.28, −3.35 mV | −2.40, +1.16 mV | −7.35, −4.36 mV |
| Extra clock edges, whole run and from the search on | 0, 0 | 1 (clk1, before the search), 0 | 0, 0 |
| Power-good, search start, done | 0.40, 118.6, 135.0 ms | 0.40, 733.0, 863.6 ms | 0.40, 12.4, 14.1 ms |
| CPU | 102 min | 116 min | 84 min |

From a supply ramp with the RTL's own START, every corner converts to within a count of 64 f2/f1, with one clock
edge a ring period from the search's start on. At ss clk1 gave one extra edge while the rings started, well
before the search. PS is held a few millivolts off PG at the search's start and at done. The
isolating device now conducts, so PS no longer stays 100 mV off for seconds, but the filtered line still sits 0.9 to
8.8 mV off PG, over the 0.3 mV of the row in signoff/extra/powerup.toml. The count error stays within its
limit at every corner all the same.
