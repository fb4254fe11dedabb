# Start-up from a supply ramp

The start-up bench (benches/startup.sp) runs the whole analog top from zero. VDDA and V_REF ramp together
from 0 to their corner values in 100 µs, and CAL and TRIM4 ramp with the supply through 1 kΩ, so both CFCs
run in cal at the mid code. Nothing is kicked, and the operating point at zero supply is trivial. The run
lasts a fixed number of each corner's cal periods. Its post script (benches/startup_post.py) reads cell 2 of
each ring, whose output rises once a ring period, and prints the figures below.

You run it at every corner with `make startup` (signoff/extra/startup.toml, outside CI), or at one corner with
`signoff sim signoff/extra/startup.toml startup --corner CORNER`.

## Figures

Schematic core and CFCs (fifth-cut CFC), one `signoff sim` run a corner on 2026-12-23. CPU is the user time
of the whole run on a shared machine.

| Figure | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 |
|---|---|---|---|
| Run length (ms) | 3.56 | 24.1 | 2.10 |
| First clk1, clk2 edge (µs) | 444, 445 | 368, 370 | 412, 412 |
| Cell 2's capacitor first reaches half of VREF2, ring 1, ring 2 (µs) | 1,038, 1,016 | 16,066, 12,421 | 469, 469 |
| Clean from, ring 1, ring 2 (µs) | 2,224, 2,235 | not reached | 1,693, 1,818 |
| Clean periods at the end, fewer ring | 14 | 1 | 44 |
| Clock edges against ring periods, clk1, clk2 | 78 in 78, 79 in 79 | 415 in 413, 421 in 417 | 222 in 218, 221 in 218 |
| Extra clock edges, both rings (limit 0) | 0 | 6 | 7 |
| Last ring period, clk1 (µs) | 98.4 | 201 | 6.32 |
| VR against 47/50 of V_REF at the end (%) | −32.3 | −74.8 | +0.16 |
| t30 error at the end (%) | −9.1 | −6.7 | −0.01 |
| CPU (s) | 114 | 559 | 435 |

A period is clean when it lies within 10 % of the period before it, and the row `startup_clean_periods` asks
for at least eight at the end of the run. Extra clock edges count every ring period that holds other than
exactly one rising clock edge, from the first ring period on.

## What the runs show

The start has three phases at every corner:

1. The bias lines charge through the CFC input diodes for about 300 µs after the ramp, and cell 2's output
   sits at a middle level. No clock edge is seen before 368 µs.
2. The rings then run, but each comparator's reference VR follows VREF2 through its filter from zero. With
   VR far below VREF2 the cells trip on small capacitor voltages, two pulses can travel round a ring, and the
   periods jump between one and four times a base value. The extra clock edges all fall in this phase (ff:
   1.2 to 1.8 ms; ss: 11.8 to 16.5 ms). At tt no extra edge was seen.
3. Once VR is near VREF2 the periods grow smoothly towards the cal period.

During the ramp the pockets' junctions push the divider taps above their share of V_REF (t30 peaks at 359 mV
at tt, 398 mV at ss and 258 mV at ff against 240 mV). They then fall below it (212, 218 and 197 mV) and
recover with the divider's own time constant, which is short at ff and long at ss. At the end of the run t30
still reads −9.1 % at tt and −6.7 % at ss. The settle bench holds that recovery against the controller's
START.

At ss_0C_1v62 VR rises only about 2 mV a millisecond, and it is still at a quarter of VREF2 after
24 ms, so the rings do not reach clean periods within the bench's 10 CPU-minute share (about 23 CPU s a
millisecond at ss). The controller waits START (1,536 cal periods, about 0.9 s at ss) after power-good
before it counts, which is far longer, but no run has yet shown the rings clean from a ramp at ss.
