# arnbb

arnbb is a hard macro on SKY130 for the envelope-tracking supply modulator of a cellular transmitter. It is the bang-bang transient enhancer that sits beside the buck converter. A continuous-time window comparator watches the error between the envelope command VCMD and the modulator output VSNS. When the error leaves a window of about ±100 mV, a 10 mA push or pull source is switched onto the output node IOUT until the error is back inside the window, less a hysteresis that you set on two pins, so the output follows fast envelope steps while the buck loop keeps its steady-state accuracy. The macro draws about 39 µA from VDD when enabled, and 19.3 µA more from each of VCMD and VSNS through their dividers, and powers down between transmit slots.

```
 VCMD ─┬─[÷3]──────────────┐                                    ┌─[push mirror 1:3136]─┐
       ├─[÷3, +33 mV]──────┼──► comparator up ──┐               │                      ├──► IOUT
 VSNS ─┼─[÷3, +33 mV]──────┤                    ├─► driver ─────┤                      │
       └─[÷3]──────────────┴──► comparator dn ──┘  (BBM)        └─[pull mirror 1:3280]─┘
             ▲ steered segments, 5 and 10 mV    │  UP, DN
 HYS1, HYS0 ─┴──────────── requests from the driver (after EN and ready)
 VREF ──► bias: op-amp forces VREF across 150 kΩ res_high_po, start-up, ready ──► every current
 EN ────► bias, divider feet, comparators, driver, sources
```

Both inputs are divided by three in matched res_high_po dividers. PMOS shift sources, copies of the bias master device, raise the pull comparator's command tap and the push comparator's sense tap by about 33 mV, so each comparator trips when the error leaves the window. Each shift source is nine segments of a sixth of the bias unit (10 mV at the input each) and two half segments of a twelfth (5 mV each), all of the master unit's geometry. While a source is on, one half segment of its side is steered off the tap at any setting above 0, one full segment for HYS0 and two for HYS1, so the release point falls by 15, 25 or 35 mV, the middle of each setting's band, while the growing-error trip, set with every segment on its tap, does not move. The steering follows the driver's request after the EN and ready gating, so a comparator's wake-up glitch cannot latch it. The window and the hysteresis steps are VREF times a resistor ratio, and the source current is VREF over a resistor times a mirror ratio. Each comparator is a PMOS-input preamp with a cross-coupled NMOS load as positive feedback (after J. Choi et al., "A Polar Transmitter With CMOS Programmable Hysteretic-Controlled Hybrid Switching Supply Modulator for Multistandard Applications", Section IV-D), held below its latch point so that it adds gain but no hysteresis of its own, followed by a gain stage. The usable hysteresis is all steered, a resistor ratio like the window. A break-before-make driver closes the drain switch of the push or pull mirror. The ready flag holds the driver off after EN rises until a replica of the shift current lies between 78% and 1.25 times its final value, so that it has come back from its wake-up overshoot, both large mirror gates have settled, and a delay paced by the bias's NMOS gate line has run; the comparators are biased before the window forms.

## Results

The bias, the level shifter and both comparators are drawn in Magic from the kit's device generators (`make layout`), and every whole-macro figure below is taken with those cells extracted (capacitance only), the driver and the sources from their schematics. The figures are those of `.ci/run` on a clean clone of revision 8eed40f, whose circuits and benches are those of this revision, run with an empty HOME: it exited 0 in 2548 s, `signoff/arnbb.toml` and the bias, comparator and level shifter configurations each end in SIGNOFF PASS, and every planted fault is caught. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low), with the benches at hysteresis setting 1 unless a row names another. The worst figure over corners and bench parameters is given, with its margin to the limit.

![The drawn core: bias (left), level shifter (middle) and comparator (right)](doc/layout.png)

| Row | Limit | Result | Margin | Worst at | Source |
|---|---|---|---|---|---|
| Detection delay, push, stepped from zero error to 50 mV beyond the trip, levels 0.5 and 1.3 V | ≤ 50 ns | 45.3 ns | 9% | ss_cold, 1.3 V | extracted core |
| Detection delay, pull, stepped from zero error to 50 mV beyond the trip, levels 0.5 and 1.3 V | ≤ 50 ns | 48.8 ns | 2.4% | ss_cold, 1.3 V | extracted core |
| Detection delay at 0.4 and 1.4 V, push and pull, stepped from zero error to 50 mV beyond the trip | ≤ 50 ns | 48.2 and 49.4 ns | 3.6% and 1.2% | ss_cold, 1.4 V | extracted core |
| Detection delay, comparator alone | ≤ 50 ns | 39.6 ns | 21% | ss_cold, 1.3 V | extracted comparator |
| Trip point, push, mean ± 3σ (30 samples) | 70 to 130 mV | 83.7 to 120.1 mV | 13.7 and 9.9 mV | ff_hot 0.5 V, ss_cold 1.3 V | extracted core |
| Trip point, pull, mean ± 3σ (30 samples) | 70 to 130 mV | 79.8 to 126.8 mV | 9.8 and 3.2 mV | ff_hot 0.5 V, ss_cold 1.3 V | extracted core |
| Threshold set by the level shifter alone, mean ± 3σ (30 samples) | 70 to 130 mV | 87.0 to 114.8 mV | 15.2 mV | | extracted level shifter |
| Quiescent current, enabled | ≤ 40 µA | 38.6 µA | 1.4 µA | tt | extracted core |
| Power-down current | ≤ 1 µA | 0.68 µA | 0.32 µA | ff_hot, 85 C | extracted core |
| Wake-up to valid detection | ≤ 1 µs | 0.86 µs | 14% | ss_cold | extracted core |
| Misfires during wake-up (0, ±60 mV) at 0.9 V | 0 | 0 | | every corner | extracted core |
| Misfires during wake-up at 0.5 and 1.3 V with 20 mV of 5 MHz ripple (project row) | 0 | 0 | | every corner | extracted core |
| Edges of the right flag when EN rises into ±150 mV, output free on 8.4 nF through 1 Ω, 0.9 and 1.3 V (project rows, also at ff, 1.98 V, -40 C) | 1 | 1, and no rise of the other flag | | every corner | extracted core |
| Push current, 0.5 to 1.3 V | 7.5 to 12.5 mA | 8.65 to 11.02 mA | 1.15 mA | ss_cold 1.3 V | schematic sources, extracted bias |
| Pull current, 0.5 to 1.3 V | 7.5 to 12.5 mA | 9.45 to 10.80 mA | 1.70 mA | ff_hot 0.5 V | schematic sources, extracted bias |
| Clean steps in the buck bench at setting 1 and 8.6 nF, also with 20 mV of 5 MHz ripple | ≥ 2 | 2 | | every corner | extracted core |
| Clean steps at setting 1 and 4.7 nF, below the stated minimum (project row) | ≥ 2 | 2 | | every corner | extracted core |
| Source firings on a slow crossing of each window edge with 20 mV of 5 MHz ripple, setting 1 | 1 | 1 | | every corner, 0.5 and 1.3 V | extracted core |
| Own hysteresis, setting 0 (project row) | -1 to 3 mV | -0.16 to 0.29 mV | 0.84 mV | tt 0.5 V | extracted core |
| Hysteresis at setting 1 (also the stretch row, 10 to 30 mV) | 10 to 20 mV | 14.91 to 15.71 mV | 4.29 mV | tt 1.3 V | extracted core |
| Hysteresis at setting 2 | 20 to 30 mV | 24.78 to 25.75 mV | 4.25 mV | ff_hot 0.5 V | extracted core |
| Hysteresis at setting 3 | 30 to 40 mV | 34.67 to 36.08 mV | 3.92 mV | tt 0.5 V | extracted core |
| Model detection delay against the transistors | ≤ 20% | 9.65% | | | model, extracted core |
| Bias start-up, resistor voltage over VREF, also at -40 and 85 C | 0.95 to 1.05 | 0.9997 to 0.9998 | 5.0% | ff_hot | extracted core |
| Phase margin, V-to-I loop and the four mirror-gate buffer loops | ≥ 45° | 70.72° | 25.72° | ss_cold | extracted core |
| Stretch: detection delay at tt | ≤ 25 ns | 39.2 ns (missed) | | tt, pull at 1.3 V | extracted core |

From just inside the opposite window edge the delay is longer, and at ss_cold and 1.3 V it exceeds 50 ns.

The own hysteresis is -0.63 to 1.17 mV at mean ± 3σ of 30 samples (ss_cold and ff_hot, 1.3 V, `make cmin`). The wake-up takes 0.62, 0.86 and 0.57 µs at tt, ss_cold and ff_hot, and 0.83 to 0.89 µs in 30 mismatch samples of the hold rows at ss_cold (0.47 to 0.53 µs at ff, -40 C), each with one edge of the right flag. Over the first 100 ns after closure at ff_hot the push current averages 12.8 to 12.9 mA, and up to 14.53 mA at +3σ of 30 samples. The detection delay holds the 50 ns limit but not the 10% margin aimed for (49.4 ns pull at 1.4 V, ss_cold), and the delay stretch row is missed. Every open item, with its best figure, is printed by `.ci/run` from `signoff/pending`.

### Review of the hysteresis (R34 to R41)

`doc/design_review.rst` keeps every review case with its fix and the run that covers it. The cases of the last review and their present results:

| Case | Finding | Present result |
|---|---|---|
| R34 | The steered steps of 10, 20 and 30 mV sat on the floor of their bands | Nine full and two half segments a side: 14.91 to 15.71, 24.78 to 25.75 and 34.67 to 36.08 mV at settings 1 to 3, every corner and both levels |
| R35 | The latch-point load's mismatch set the own hysteresis, -0.4 to 21.5 mV at ss_cold | Cross device on dp at 0.8 of its diode, loop gain 0.86 by size: -0.16 to 0.29 mV nominal, -0.63 to 1.17 mV at 3σ. The gain stage still trips near its device's threshold, because a stage at the balance missed the delay and trip rows in three attempts (open) |
| R36 | The default setting 0 had no hysteresis and chattered under the ripple | Setting 1 is the default; one firing per slow crossing at every corner and level, and the setting 1 stretch rows hold |
| R37 | The stated minimum output capacitance took t at 4.7 nF | t is read at the capacitance under test, from the charge after the release point; fixed points 7.6, 8.4, 9.2 and 10.1 nF at settings 0 to 3 |
| R38 | A gain stage with a tail of its own would break the delay or the quiescent row | Delay 49.4 ns worst, quiescent 38.6 µA |
| R39 | A larger bench capacitor scales the system runs | The bench runs at 8.6 nF; the mismatch rows of the drive and wake benches and the margin rows moved to `make margin` |
| R40 | The model's step fitted at setting 3 gave 11.7 mV at setting 1 | Full and half steps fitted from the shift bench; 14.55 and 14.51 mV at tt, 13.85 and 13.83 mV at ss_cold and 14.69 and 14.55 mV at ff_hot (push and pull, trip bench on the model), against 14.91 to 15.71 mV on the transistors |
| R41 | The envelope record was slew-limited and short | Not built; the record belongs to the drawing of the whole macro (open) |

## Quick start

You need the tools below, with the SKY130 PDK under `$PDK_ROOT`. Two commands do the whole set-up and run:

```
make        # main job: the whole macro in the buck bench at tt, printing its figures
make test   # Python tests, the drawn core, then signoff run on every configuration in signoff/
```

`make layout` draws the bias, the level shifter and the comparator in Magic from their scripts under `layout/`. These targets run outside CI, and their results are recorded in `doc/design_notes.rst`:

| Target | What it runs |
|---|---|
| `make cmin` | the inputs of the minimum output capacitance and the buck bench until each setting's fixed point (`make cmin_solve` repeats the last step) |
| `make margin` | the source and sink current and the wake-up with 30 mismatch samples, and the buck bench below the stated minimum (5.6 nF, and the short firings at 6.8 nF, setting 0) |
| `make shortfiring` | the short firings with 30 mismatch samples at setting 1's minimum, at ss_cold and ff_hot (`CMIN_DEFAULT`) |
| `make hysteresis` | 30 samples of the trip bench at every setting at ss_cold and ff_hot |
| `make delay3sigma` | 30 samples of the delay bench at ss_cold and 1.3 and 1.4 V |
| `make rates` | the trip and delay benches at their ramp rate and at half of it |
| `make crossings` | each block's shortest bench at the six crossed corners |
| `make trip300` | 300 samples of the trip bench at tt (`TRIP_LEVELS`) |
| `make standin` | the buck bench with an ideal enhancer at 4.7 nF and at the bench's capacitor |
| `make lod` | the level shifter's and the comparator's own benches with and without the drawn diffusion lengths |
| `make plots` | the datasheet's curves from fresh runs, and the layout picture |

`make model` compiles the Verilog-A model with OpenVAF (`make test` does it too). The datasheet, `doc/datasheet.rst`, gives every figure with its source and run, the model and its envelope record, and the known limits.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high: enabled; low: powered down, both sources off |
| VREF | input | 0.6 V from the chip's reference, drives gates only |
| VCMD | input | envelope command, 0.4 to 1.4 V, loaded by two 90 kΩ dividers (19.3 µA at 0.9 V, none in power-down) |
| VSNS | input | modulator output, sensed, loaded by two 90 kΩ dividers (the same) |
| IOUT | inout | push and pull current, 0.5 to 1.3 V. It must join VSNS at the output capacitor, which must be at least 7.6, 8.4, 9.2 or 10.1 nF at settings 0 to 3 |
| UP, DN | output | push or pull source on, CMOS levels |
| HYS1, HYS0 | input | hysteresis setting, static CMOS levels: 0, 15, 25 or 35 mV at settings 0 to 3 (HYS1 the larger step). Setting 1 is the default of every bench |

Choose the setting from the envelope bandwidth and the buck's ripple. Near a trip the buck's switching ripple on VSNS crosses the window edge once per ripple period, and a comparator with less hysteresis than the ripple fires on every one of them. Setting 0 has no hysteresis and fires once per ripple period while the error sits near a trip (seven times on one slow crossing at ff_hot with 20 mV of 5 MHz ripple). It is meant for a buck with little ripple and a wide envelope bandwidth, where the source must release as soon as the error is back at the window edge. Setting 1 fires once on such a crossing at every corner; the larger settings suit a slow buck with a large ripple and need more output capacitance.

The minimum output capacitance keeps a source from carrying the output to the opposite trip after it releases. At setting S it is the fixed point of C = I × t(C) / (W − S). I is the current over the first 100 ns after closure at +3σ (14.53 mA push, 14.08 mA pull, ff_hot, 30 samples, on revision 637a52a; the fixed points below come from revision 31c616f, where the pull side set every minimum with 14.09 mA), and t(C) the nominal part's charge after the error crosses its release point, read in the buck bench at ss_cold and at the capacitance under test, over its nominal current, so I × t is that charge for a +3σ part. W is the narrowest distance from a release point with no steered segment to the opposite trip at 3σ (156.1 mV, ss_cold and ff_hot, 1.3 V). `make cmin` runs the inputs and iterates until C moves by less than 2%:

| Setting | S (steered) | I × t | Minimum output capacitance |
|---|---|---|---|
| 0 | none | 1.181 nC | 7.6 nF (fixed point 7.57 nF) |
| 1 | 15.0 mV | 1.172 nC | 8.4 nF (8.31 nF) |
| 2 | 24.9 mV | 1.199 nC | 9.2 nF (9.13 nF) |
| 3 | 34.7 mV | 1.216 nC | 10.1 nF (10.02 nF) |

The release charge misses the 0.62 nC that would let setting 1 work at 4.7 nF, after three recorded attempts (`runs/release_charge.rst`), so the function rows run the buck bench at 8.6 nF, above setting 1's minimum of 8.4 nF by the step-to-step spread of t (the third step at setting 1 gave 8.43 nF), with L scaled to keep the bench's balance and every time in the deck scaled by √(LC). The 4.7 nF case at setting 1 is kept as a project row below the minimum.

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
| `benches/` | ngspice decks: delay, trip, supply, wake, wake-up hold (EN into ±150 mV with the output node free), drive, system, ripple (slow crossings with the buck's ripple), startup, the benches of the drawn cells alone (bias_startup, shift, comparator_delay), the model bench's block decks (model_comparator, model_driver, model_taps) and envelope record, the wake-up plot deck, and the buck bench with the ideal stand-in |
| `arnbb/` | Python: step counting for the buck bench, firing counts of the ripple bench, the flag edges of the wake-up hold bench, the minimum output capacitance (`make cmin`), the loop-gain bench, the model bench, the diffusion-length runs (`make lod`), the datasheet plots and the layout picture |
| `signoff/` | `arnbb.toml` (the whole macro) and `bias.toml`, `level_shift.toml`, `comparator.toml` (the drawn cells), the locked limits (also those of the driver, the sources and the top cell, which are not drawn yet), and `pending` |
| `crossings/` | the configuration of the crossed corners that `make crossings` runs, outside CI |
| `sweeps/` | the configurations of the sweeps and rows that run outside CI: `sweeps.toml` (`make hysteresis`, `make delay3sigma`, `make cmin`, `make shortfiring`) and `margin.toml` (`make margin`) |
| `runs/` | the records of the attempts at the detection delay margin, the comparator's own hysteresis, the centred steps and the release charge |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests and their inputs, and the planted faults under `tests/faults/` |
