# arnbb

arnbb is a hard macro on SKY130 for the envelope-tracking supply modulator of a cellular transmitter. It is the bang-bang transient enhancer that sits beside the buck converter. A continuous-time window comparator watches the error between the envelope command VCMD and the modulator output VSNS. When the error leaves a window of about ±100 mV, a 10 mA push or pull source is switched onto the output node IOUT until the error is back inside the window, less a hysteresis that you set on two pins, so the output follows fast envelope steps while the buck loop keeps its steady-state accuracy. The macro draws about 39 µA when enabled and powers down between transmit slots.

```
 VCMD ─┬─[÷3]──────────────┐                                    ┌─[push mirror 1:3136]─┐
       ├─[÷3, +33 mV]──────┼──► comparator up ──┐               │                      ├──► IOUT
 VSNS ─┼─[÷3, +33 mV]──────┤                    ├─► driver ─────┤                      │
       └─[÷3]──────────────┴──► comparator dn ──┘  (BBM)        └─[pull mirror 1:3280]─┘
             ▲ steered segments, 10 mV each     │  UP, DN
 HYS1, HYS0 ─┴──────────── requests from the driver (after EN and ready)
 VREF ──► bias: op-amp forces VREF across 150 kΩ res_high_po, start-up, ready ──► every current
 EN ────► bias, divider feet, comparators, driver, sources
```

Both inputs are divided by three in matched res_high_po dividers. PMOS shift sources, copies of the bias master device, raise the pull comparator's command tap and the push comparator's sense tap by about 33 mV, so each comparator trips when the error leaves the window. Each shift source is ten equal segments of a sixth of the bias unit, 10 mV at the input each. While a source is on, one segment of its side (HYS0) or two (HYS1) are steered off the tap, so the release point falls by 10, 20 or 30 mV while the growing-error trip, set with every segment on its tap, does not move. The steering follows the driver's request after the EN and ready gating, so a comparator's wake-up glitch cannot latch it. The window and the hysteresis steps are VREF times a resistor ratio, and the source current is VREF over a resistor times a mirror ratio. Each comparator is a PMOS-input preamp with a cross-coupled NMOS load as positive feedback (after J. Choi et al., "A Polar Transmitter With CMOS Programmable Hysteretic-Controlled Hybrid Switching Supply Modulator for Multistandard Applications", Section IV-D), followed by a gain stage. A break-before-make driver closes the drain switch of the push or pull mirror. The ready flag holds the driver off after EN rises until a replica of the shift current is near its final value and both large mirror gates have settled.

## Results

The bias, the level shifter and both comparators are drawn in Magic from the kit's device generators (`make layout`), and every whole-macro figure below is taken with those cells extracted (capacitance only), the driver and the sources from their schematics. The figures come from `.ci/run` on a clean clone of revision 4093791 with an empty HOME (`signoff run` on `signoff/arnbb.toml` and on the three cells' own configurations, exit 0, 3733 s). The same run on revision 13efbd5, whose circuits and benches are those of 4093791, gave the same figures in 1697 s, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low), with the benches at hysteresis setting 0 unless a row names another. The worst figure over corners and bench parameters is given, with its margin to the limit. The only row missed is the setting 1 push hysteresis at ff_hot, which stands in `signoff/pending` with the other open items (see the end of this section).

![The drawn core: bias (left), level shifter (middle) and comparator (right)](doc/layout.png)

| Row | Limit | Result | Margin | Worst at | Source |
|---|---|---|---|---|---|
| Detection delay, push, levels 0.5 and 1.3 V | ≤ 50 ns | 45.5 ns | 9% | ss_cold, 1.3 V | extracted core |
| Detection delay, pull, levels 0.5 and 1.3 V | ≤ 50 ns | 48.5 ns | 3% | ss_cold, 1.3 V | extracted core |
| Detection delay at 0.4 and 1.4 V, push and pull | ≤ 50 ns | 48.3 and 49.1 ns | 3% and 2% | ss_cold, 1.4 V | extracted core |
| Detection delay, comparator alone | ≤ 50 ns | 39.4 ns | 21% | ss_cold, 1.3 V | extracted comparator |
| Trip point, push, mean ± 3σ (30 samples) | 70 to 130 mV | 80.1 to 121.0 mV | 10.1 and 9.0 mV | ff_hot 0.5 V, tt 1.3 V | extracted core |
| Trip point, pull, mean ± 3σ (30 samples) | 70 to 130 mV | 76.6 to 125.7 mV | 6.6 and 4.3 mV | ff_hot 0.5 V, tt 1.3 V | extracted core |
| Threshold set by the level shifter alone, mean ± 3σ (30 samples) | 70 to 130 mV | 87.8 to 113.8 mV | 16.2 mV | ss_cold and ff_hot, 1.3 V | extracted level shifter |
| Quiescent current, enabled | ≤ 40 µA | 38.8 µA | 1.2 µA | tt | extracted core |
| Power-down current | ≤ 1 µA | 0.57 µA | 0.43 µA | ff_hot, 85 C | extracted core |
| Wake-up to valid detection | ≤ 1 µs | 0.90 µs | 10% | tt | extracted core |
| Misfires during wake-up (0, ±60 mV), nominal and 30 samples at setting 3 | 0 | 0 | | every corner, ss_cold | extracted core |
| Push current, 0.5 to 1.3 V | 7.5 to 12.5 mA | 8.96 to 11.05 mA | 1.45 mA | ss_cold 0.9 V, ff_hot 1.3 V | schematic sources |
| Pull current, 0.5 to 1.3 V | 7.5 to 12.5 mA | 9.45 to 10.80 mA | 1.70 mA | ff_hot 0.5 V | schematic sources |
| Push current, mean ± 3σ (30 samples) | 7.5 to 12.5 mA | 7.84 to 12.03 mA | 0.34 mA | ss_cold 0.5 V | schematic sources |
| Pull current, mean ± 3σ (30 samples) | 7.5 to 12.5 mA | 8.49 to 11.72 mA | 0.78 mA | ff_hot 1.3 V | schematic sources |
| Clean steps in the buck bench, 4.7 and 5.6 nF, and with 20 mV of 5 MHz ripple | ≥ 2 | 2 | | every corner | extracted core |
| Clean steps at 6.8 nF for a 120 mV step and a 120 mV step back from where the output stands | ≥ 2 | 2 | | every corner, up and down first | extracted core |
| Model detection delay against the transistors | ≤ 20% | 9.93% | 10.07 points | ss_cold, pull at 1.3 V | model, extracted core |
| Hysteresis at setting 1, push and pull | 10 to 20 mV | 9.94 to 14.73 mV (missed) | | ff_hot 1.3 V (push) | extracted core |
| Hysteresis at setting 2, push and pull | 20 to 30 mV | 20.17 to 23.57 mV | 0.17 mV | ff_hot 0.5 V | extracted core |
| Hysteresis at setting 3, push and pull | 30 to 40 mV | 30.43 to 33.23 mV | 0.43 mV | ff_hot 1.3 V | extracted core |
| Bias start-up, resistor voltage over VREF, also at -40 and 85 C | 0.95 to 1.05 | 0.9997 to 0.9998 | 5.0% | ff_hot | extracted core |
| Bias start-up, bias alone | 0.95 to 1.05 | 0.9997 to 0.9998 | 5.0% | ff_hot | extracted bias |
| Phase margin, V-to-I loop and the four mirror-gate buffer loops | ≥ 45° | 68.95° | 23.95° | ss_cold | extracted core |
| Stretch: detection delay at tt | ≤ 25 ns | 38.8 ns (missed) | | tt, pull at 1.3 V | extracted core |
| Stretch: hysteresis at setting 0 | 10 to 30 mV | -0.1 to 4.1 mV (missed) | | ff_hot, 1.3 V | extracted core |

In that run every row met its limit except the setting 1 push hysteresis, 9.94 mV at ff_hot and 1.3 V against 10 to 20 mV, because the comparator's own hysteresis is about zero at ff_hot. The short firings take their step back 120 mV from where the output stands. A step back to the command's old level came, after a short firing, while the output still rang 21 to 31 mV short of the command in the buck's LC, so it was an error of about 99 mV and no source fired (design notes, short firings). The detection delay holds the 50 ns limit but not the 10% margin aimed for (48.5 ns pull at 1.3 V and 49.1 ns at 1.4 V, ss_cold), and the stretch rows are missed. Every open item, with its best figure, is printed by `.ci/run` from `signoff/pending`.

### Review of the drawn core and the changed plan (R22 to R33)

`doc/design_review.rst` keeps every review case with its fix and the run that covers it. The cases of the last two reviews and their present results, from the run above unless another is named:

| Case | Finding | Present result |
|---|---|---|
| R22 | The kit's diffusion-length stress model moved the window from 100.9 to 35.5 mV with the geometry as first drawn | Each ratioed family has one unit geometry between dummies, and every drawn device carries its sa and sb; `make lod` moves the threshold by 0.03 to 0.04 mV and the delay by 0.26 to 0.68 ns. No extracted run sees the stress model (a 'tool:' row, open) |
| R23 | The delay bench read the trip 3 mV late on a ramp and its edges on a 1 ns step | Trip from two slow ramps, edges on 0.1 ns or finer: push 45.5 and pull 48.5 ns at 0.5 and 1.3 V, 48.3 and 49.1 ns at 1.4 V (ss_cold); the 45 ns aim is missed (open) |
| R24 | No run put mismatch on the delay | `make delay3sigma` at ss_cold: mean + 3σ 52.2 to 56.5 ns against the 50 ns aim (open) |
| R25 | The ramp added about 2 mV of hysteresis, and 20 mV of ripple fired the push source two or three times | Steered segments: 9.94 to 14.73, 20.17 to 23.57 and 30.43 to 33.23 mV at settings 1 to 3 (setting 1 push at ff_hot and 1.3 V missed, open); ripple row 2 clean steps at every corner |
| R26 | The window follows the VDD difference between the bias and the level shifter | -1.34 and -1.18 mV per mV at tt and ff_hot (shift bench, 0.3 Ω strap at 16 mA); the star supply comes with the top cell |
| R27 | Two plot tests skipped for want of matplotlib | `.ci/run` installs matplotlib, and a test fails, never skips, when a tool or package is missing |
| R28 | The 5 MHz envelope record was three edges on the model | Not built (open) |
| R29 | Steering from the raw comparator output would latch a wake-up glitch | Steering follows the driver's request; no misfire in 30 samples at setting 3, ss_cold |
| R30 | The minimum output capacitance ignored the hysteresis | 8.2, 8.8, 9.5 and 10.3 nF at settings 0 to 3; short firings at 6.8 nF and at setting 3 at 10.3 nF (`make shortfiring3`): 2 clean steps at every corner |
| R31 | The comparator's own hysteresis spread by about 7 mV sigma | 2.3 to 6.0 mV at tt and ss_cold, about zero at ff_hot, sigma 0.9 to 6.6 mV (`make hysteresis`); the ±5 mV at 3σ is missed (open) |
| R32 | The 45 ns aim cannot be met by resizing | Comparator redrawn as one family of units; nine attempts recorded, best 48.3 and 49.1 ns at 1.4 V (open) |
| R33 | The CI time left out the new runs | 1697 s on a clean clone of revision 13efbd5 here; the CI on record for the previous hand-in printed 3478 s (open) |

## Quick start

You need the tools below, with the SKY130 PDK under `$PDK_ROOT`. Two commands do the whole set-up and run:

```
make        # main job: the whole macro in the buck bench at tt, printing its figures
make test   # Python tests, the drawn core, then signoff run on every configuration in signoff/
```

`make layout` draws the bias, the level shifter and the comparator in Magic from their scripts under `layout/`. `make crossings` runs each block's shortest bench at the six crossed corners, `make trip300` runs the 300-sample trip bench at tt (at both levels, or at the levels of `TRIP_LEVELS`), `make standin` runs the buck bench once with an ideal enhancer (the check that chose the bench values), `make hysteresis` runs 30 samples of the trip bench at every hysteresis setting at ss_cold and ff_hot, `make delay3sigma` runs 30 samples of the delay bench at ss_cold and levels 1.3 and 1.4 V, `make shortfiring3` runs the short firings of the buck bench at setting 3 and its minimum output capacitance, and `make lod` runs the level shifter's and the comparator's own benches on their schematics with and without the drawn diffusion lengths. Their results are recorded in `doc/design_notes.rst`. `make model` compiles the Verilog-A model with OpenVAF (`make test` does it too). `make plots` remakes the datasheet's curves from fresh runs and the layout picture. The datasheet, `doc/datasheet.rst`, gives every figure with its source and run, the model and its envelope record, and the known limits.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high: enabled; low: powered down, both sources off |
| VREF | input | 0.6 V from the chip's reference, drives gates only |
| VCMD | input | envelope command, 0.4 to 1.4 V, loaded by two 90 kΩ dividers (19.3 µA at 0.9 V, none in power-down) |
| VSNS | input | modulator output, sensed, loaded by two 90 kΩ dividers (the same) |
| IOUT | inout | push and pull current, 0.5 to 1.3 V. It must join VSNS at the output capacitor, which must be at least 8.2, 8.8, 9.5 or 10.3 nF at settings 0 to 3 |
| UP, DN | output | push or pull source on, CMOS levels |
| HYS1, HYS0 | input | hysteresis setting, static CMOS levels: 0, 10, 20 or 30 mV added to the comparators' own (HYS1 the larger step). The benches run at setting 0 unless a row names another |

The minimum output capacitance keeps a source from carrying the output to the opposite trip after it releases. At setting S it is the charge delivered after the release point over the narrowest room, C = I × t / (W − S). I is the current over the first 100 ns after closure at +3σ (17.15 mA push, 13.63 mA pull, ff_hot, `make cmin`), t the effective release delay in the buck bench (65.6 ns push, 87.7 ns pull, ss_cold, from the swing past zero at 4.7 nF), and W the narrowest distance from a release point with no steered segment to the opposite trip at 3σ (146.3 mV, `make hysteresis`). The pull side's 1.195 pC gives 8.2, 8.8, 9.5 and 10.3 nF at settings 0 to 3. The benches run at setting 0, because the locked function rows use the buck bench's 4.7 nF, and at setting 1 the step down at ff_hot fires the pull source twice there (the output rebounds after the release). Setting 1 is the smallest setting that gives the specification's 10 to 30 mV of hysteresis on the nominal part (9.94 mV at ff_hot, level 1.3, is the one miss), and it needs at least 8.8 nF.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, installed on the machine. It runs every bench at every corner, checks the drawn cells (DRC, LVS, extraction) and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` |
| ngspice | every bench (SKY130 models from `$PDK_ROOT/sky130A/libs.tech/combined`) |
| OpenVAF | compiles `model/arnbb.va` for ngspice's OSDI loader (`make model`) |
| Magic, Netgen, KLayout | the drawn core (`make layout`), and the DRC, LVS and extraction that `signoff` runs |
| Python 3 with numpy and pytest | step counting, the loop bench, the model bench and the tests |
| matplotlib, and KLayout's Python module (`$PYTHON_EXE`) | `make plots`, and the plot tests (matplotlib) |
| make | the commands above |

`.ci/run` installs make, numpy, pytest and matplotlib, checks that the tools above are on the path, runs `make test`, and prints `signoff/pending` and its wall time.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (bias, level_shift, comparator, driver, sources) and the top level `arnbb.spice` with the wire loads between blocks |
| `layout/` | one Magic Tcl script a drawn cell (bias, level_shift, comparator) |
| `model/` | the Verilog-A model `arnbb.va` |
| `benches/` | ngspice decks: delay, trip, supply, wake, drive, system, startup, the benches of the drawn cells alone (bias_startup, shift, comparator_delay), the model bench's block decks (model_comparator, model_driver, model_taps) and envelope record, the wake-up plot deck, and the buck bench with the ideal stand-in |
| `arnbb/` | Python: step counting for the buck bench, the loop-gain bench, the model bench, the diffusion-length runs (`make lod`), the datasheet plots and the layout picture |
| `signoff/` | `arnbb.toml` (the whole macro) and `bias.toml`, `level_shift.toml`, `comparator.toml` (the drawn cells), the locked limits (also those of the driver, the sources and the top cell, which are not drawn yet), and `pending` |
| `crossings/` | the configuration of the crossed corners that `make crossings` runs, outside CI |
| `sweeps/` | the configuration of the mismatch sweeps that `make hysteresis` and `make delay3sigma` run, outside CI |
| `runs/` | the records of the attempts at the detection delay margin and at the comparator's own hysteresis |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests and their inputs, and the planted faults under `tests/faults/` |
