# sultdc datasheet

sultdc is a nanowatt temperature-to-digital converter for duty-cycled SKY130 sensor nodes. At typical it draws
89.0 nW over a conversion from its 1.62 to 1.98 V supply and an external 0.40 V reference, 73.5 nW in the analog
top and 15.5 nW in the controller (power bench, tt_27C_1v80, 2026-12-24), and after a two-point trim it reads
temperature from 0 to 70 °C. At each wake-up it trims its two current-to-frequency converters (CFCs)
against each other and then counts.

## Principle

Two matched nfet_01v8 devices share one gate voltage. M1 runs at a drain voltage below the thermal voltage,
V_DS1 = V_REF/50 = 8.0 mV, and M2 at about 160 mV. In weak inversion their current ratio is

    I2/I1 = 1/(1 − exp(−V_DS1/V_T))

which rises with absolute temperature. On the kit's BSIM4 models the ratio follows about
c + V_T/(A_bulk·V_DS1) with A_bulk near 1.19, and its slope is 0.0091 to 0.0093 /°C (about 3.87 at 0 °C and
4.52 at 70 °C). CFC1 turns I1 into f1 and CFC2 turns I2 into f2. CFC1 has four times CFC2's current gain, so
both rings run near one current, and the count is

    D = 2^N · f2/f1 = 2^N · I2/(4·I1)

The factor 4 and its mismatch are a gain, which the two-point trim removes. A divider of 50 native nMOS
devices in deep n-well pockets makes ΔV = V_REF/50 and the bias taps, a 16-device stack holds V_DS1 at ΔV,
and a cascode forces V_DS2 by voltage subtraction.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog and logic supply, 1.62 to 1.98 V |
| VSS | supply | Ground |
| VREF | analog input | 0.40 V reference, fed through a source impedance of about 10 kΩ; it draws about 0.8 nA |
| PGOOD | input | Power-good; its rising edge starts a conversion, low holds the controller in reset |
| NSEL[1:0] | input | Readout length, N = 10 + NSEL |
| DOUT[15:0] | output | Readout count D, valid while DONE is high |
| RES[7:0] | output | Signed residual count of the last cal window against 2^10, clipped to −128 to 127 |
| SAT | output | Trim code pinned at 00000 or 11111 |
| DONE | output | Conversion complete; DOUT, RES and SAT hold until PGOOD falls |

CAL, TRIM[4:0], CLK1 and CLK2 run between the analog top (sultdc_analog) and the controller (sultdc_ctrl)
and are not brought out.

## Conversion sequence

1. PGOOD rises. The controller leaves reset on the second clk1 edge after it, with CAL high and the trim code
   at 10000. In cal both CFCs run from CFC2's input diode, that is from I2.
2. The controller waits START = 1,536 clk1 periods while the divider settles.
3. It searches the trim code by successive approximation in five windows of 2^10 clk1 periods. After each
   window it keeps the trial bit if clk2 counted more than 2^10 edges, since a higher code adds capacitance
   to CFC2 and slows it. The count is read only after the counter's running flag has come back through two
   clk1 flops.
4. A sixth window at the final code gives RES = count − 2^10, and SAT is set for a pinned code.
5. CAL falls. After SETTLE = 16 clk1 periods the controller counts clk2 over 2^N clk1 periods and raises DONE.

| Corner | Cal period | Readout period | Conversion at N = 10 | Analog top | Controller | Power | Energy a conversion |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 76.9 µs | 78.9 µs | 0.67 s | 73.5 nW | 15.5 nW | 89.0 nW | 59.9 nJ |
| ss_0C_1v62 | 621 µs | 603 µs | 5.41 s | 7.8 nW | not measured | not measured | not measured |
| ff_70C_1v98 | 7.59 µs | not measured | not measured | not measured | not measured | not measured | not measured |

The typical row comes from the power bench (`signoff sim signoff/sultdc.toml power --corner tt_27C_1v80`,
2026-12-24). It runs the whole analog top (schematic CFCs, extracted core) in cal and readout, and the
controller's routed netlist at transistor level at the ring periods that the analog run measures, and weights
both to an N = 10 conversion. Each further step of NSEL doubles the readout's share. The ss and ff rows are
the analog top alone from the bench's earlier form on 2026-12-23, which did not count the controller. At ff its
readout window, sized for the typical corner's ratio of readout to cal period, ended before its thirteenth ring
edge, so only the cal period was measured there. The specification holds power at typical alone.

## Using the count

Convert D to temperature with the two-point trim at 0 and 60 °C. Correct each count by its residual first,
D' = D/(1 + RES/2^10), then

    T = 60 °C · (D' − D'_0)/(D'_60 − D'_0)

where D'_0 and D'_60 are the corrected counts of the same part at 0 and 60 °C. At N = 10 one count is about
0.4 °C (the table below), so the trim points are best taken at N = 13.

| Temperature | f2/f1 at tt_27C_1v80 | D at N = 10 | I2/I1 |
|---|---|---|---|
| 0 °C | 0.9662 | 989 | 3.866 |
| 20 °C | 1.0110 | 1,035 | 4.048 |
| 40 °C | 1.0564 | 1,082 | 4.231 |
| 60 °C | 1.1022 | 1,129 | 4.418 |
| 70 °C | 1.1256 | 1,153 | 4.516 |

These are the model bench's ring runs (schematic CFCs, extracted core, 2026-12-23).

## Performance

Every row of the specification with its limit, figure and the view that made it. The figures come from the
runs named under the table. Margin is the distance to the limit in the limit's unit at the worst corner.

| Row | Limit | tt_27C_1v80 | ss_0C_1v62 | ff_70C_1v98 | Margin | View | Run |
|---|---|---|---|---|---|---|---|
| Temperature error of I2/I1 after trim | ≤ 1.0 °C | 0.62 | 0.92 | 0.43 | 0.08 °C | extracted layout | ratio |
| Slope of I2/I1 | ≥ 0.009 /°C | 0.00921 | 0.00930 | 0.00914 | 0.00014 /°C | extracted layout | ratio |
| Divider pocket leakage at 70 °C | ≤ 1 % | 0.22 | 0.38 | 0.13 | 0.62 % | extracted layout | divider |
| f1 at 0 °C, slow corner | ≥ 500 Hz | | 1663 | | 1163 Hz | schematic | oscillator |
| CFC ratio error at the best code, 10 samples a corner | ≤ 0.4 % | 0.201 | 0.243 | 0.208 | 0.16 % | schematic | cfc_trim |
| Untrimmed CFC ratio error, worst sample | printed | 2.16 | 2.51 | 1.93 | | schematic | cfc_trim |
| Search code against the best | ≤ 1 code | 1 | 1 | 1 | 0 | model | model |
| Supply power on VDDA, N = 10 | ≤ 100 nW | 89.0 | | | 11.0 nW | schematic analog top, routed controller at transistor level | power |
| Inaccuracy at 3σ after trim, N = 10 | ≤ 2.0 °C | 1.70 | 2.25 | 1.98 | −0.25 °C, unmet | model | model |
| Inaccuracy at 3σ after trim, N = 13 | printed | 1.30 | 1.97 | 1.68 | | model | model |
| Inaccuracy at 3σ, stretch | ≤ 1.0 °C | 1.70 | 2.25 | 1.98 | unmet | model | model |
| Supply sensitivity of D'/2^N, stretch | ≤ 4 °C/V | 3.21 | 2.89 | 3.62 | 0.38 °C/V | schematic | supply |
| Model against transistors, f2/f1 at 27 °C | ≤ 1 % | 0.027 | 0.011 | 0.035 | 0.96 % | model and schematic | model |
| Readout count against 64·f2/f1, whole circuit | ≤ 1 count | 0.17 | 0.12 | 0.30 | 0.70 counts | schematic, logic in co-simulation | whole |
| Controller bench failures | 0 | 0 | | | | logic (Icarus) | logic |
| Unknown outputs after reset | 0 | 0 | | | | logic (Icarus) | reset |
| Routing violations, worst setup and hold slack | 0, ≥ 0, ≥ 0 ns | 0, 796.1, 0.15 | | | 0.15 ns hold | routed controller, sky130hd slow and fast | flow |

Each run is `signoff sim signoff/sultdc.toml BENCH --corner C` on 2026-12-23, with the CFCs' mirrors by unit
count, and the CI run of commit c03f2b0 gave the same figures. The power and flow rows are runs of 2026-12-24
on the controller with its clocks gated. The CI run of commit 7894c71 gave the same figures for every row. The
supply row is a run of 2026-12-24 at each corner: the reading D'/2^N, readout f2/f1 over cal f2/f1
at code 16 and the same supply, over twenty ring periods, at 1.62, 1.80 and 1.98 V, its peak-to-peak change
divided by the slope of f2/f1 at the corner (0.00225, 0.00225 and 0.00235 /°C at tt, ss and ff) and by
0.36 V. The readout f2/f1 alone moves 1.47, 1.22 and 3.50 °C/V; the rest is the cal window's f2/f1, up to
0.19 % between supplies, where the rings pull each other in cal. The project's own rows
(tracking, period spread, decision share, lock and the whole run's search rows) are in the README's table, and
those still open, with the inaccuracy row, stand in signoff/pending.

## Curves

![Temperature error of I2/I1 after the two-point trim](figures/temperature_error.png)

The core's temperature error after the two-point trim at 0 and 60 °C, on the extracted layout and on the
schematic (`python3 scripts/record_ratio.py`, ratio bench). The error is set by the curvature of the kit's
drain law and by the stack pockets' leakage, which bypasses CFC1 and is largest at ss.

![CFC gain against k = 4](figures/cfc_tracking.png)

f2/f1 over I2/(4·I1) from the same ring runs (model bench). A constant offset is a gain that the trim removes.
What bends with temperature is the CFCs' bow, which the model carries into the inaccuracy.

![Model 3-sigma envelope](results/sweeps.png)

The model's mean ± 3σ reading error at N = 10 after the two-point trim, from `make sweeps` (500 mismatch
draws a corner, seed 20261222).

![Trim step per code](figures/trim_steps.png)

CFC2's period step for each trim code, from the bank's capacitance at each code (model bench). The bank is
binary, so every step is one unit.

![sensor_core layout](sensor_core_layout.png)

The drawn core: M1 and M2 interleaved ABBA in one row of 420 fingers with dummies, the stack and MB2 in their
own pockets in one deep n-well, and the 50 divider stages in a second.

## Start-up and stability

No block is a feedback amplifier or self-biased. V_REF and PGOOD come from outside, the generators are a
divider, a stack and a cascode, and each comparator runs open loop, so no stability row applies. The rings
start on their own from a supply ramp. Start-up from a ramp to a calibrated count is shown by the recorded
power-up run (doc/results/powerup.md), which converted within 0.52, 0.33 and 0.31 counts of 64·f2/f1 at tt, ss
and ff with the RTL's own START, and the divider's settling against START by the settle bench (1,055 cal periods
to spare at ss).

## Silicon risks

- The divider's native devices (nfet_05v0_nvt) sit in deep n-well pockets. They are made by blocking the
  threshold implants, and the p-well under them may be lighter than a standard p-well. The kit's pw2dn model
  does not describe that junction, and the stack pockets' leakage sets the temperature error at ss.
- With every pocket junction at twice the kit's currents, the core's temperature error at ss rises to
  1.79 °C (crossing run), over the 1.0 °C limit.
- The timing of the comparator decision takes 15 to 25 % of each ramp, so the CFCs' bow depends on the
  comparator's models at low current.

## Simulation notes

Every figure is from ngspice on the kit's models through the sign-off tool `signoff`. The CFCs, interface
cells and wires between blocks are schematic. The core is its extracted layout with the drawn pocket
diodes, since Magic's deck extracts no p-well to deep n-well junction. The resolution estimate comes from
.noise, since ngspice has no periodic noise analysis and its devices are silent in transient.
