# arnbb

arnbb is a hard macro on SKY130 for the envelope-tracking supply modulator of a cellular transmitter. It is the bang-bang transient enhancer that sits beside the buck converter. A continuous-time window comparator watches the error between the envelope command VCMD and the modulator output VSNS. When the error leaves a window of about ±100 mV, a 10 mA push or pull source is switched onto the output node IOUT until the error is back inside the window, so the output follows fast envelope steps while the buck loop keeps its steady-state accuracy. The macro draws about 35 µA when enabled and powers down between transmit slots.

```
 VCMD ─┬─[÷3]──────────────┐                                    ┌─[push mirror 1:3800]─┐
       ├─[÷3, +33 mV]──────┼──► comparator up ──┐               │                      ├──► IOUT
 VSNS ─┼─[÷3, +33 mV]──────┤                    ├─► driver ─────┤                      │
       └─[÷3]──────────────┴──► comparator dn ──┘  (BBM)        └─[pull mirror 1:3800]─┘
                                                     │  UP, DN
 VREF ──► bias: op-amp forces VREF across 150 kΩ res_high_po, start-up, ready ──► every current
 EN ────► bias, divider feet, comparators, driver, sources
```

Both inputs are divided by three in matched res_high_po dividers. PMOS shift sources, copies of the bias master device, raise the pull comparator's command tap and the push comparator's sense tap by about 33 mV, so each comparator trips when the error leaves the window. The window is VREF times a resistor ratio, and the source current is VREF over a resistor times a mirror ratio. Each comparator is a PMOS-input preamp with a cross-coupled NMOS load for hysteresis (after J. Choi et al., "A Polar Transmitter With CMOS Programmable Hysteretic-Controlled Hybrid Switching Supply Modulator for Multistandard Applications", Section IV-D), followed by a gain stage. A break-before-make driver closes the drain switch of the push or pull mirror. The ready flag holds the driver off after EN rises until a replica of the shift current is near its final value and both large mirror gates have settled.

## Results

Every figure below is a schematic figure from the whole-macro benches, taken from `signoff run signoff/arnbb.toml` (the run that `make test` makes) on this revision, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). No layout is drawn yet, so no figure is extracted, and the Verilog-A model is not built, so no figure comes from a model. The worst figure over corners and bench parameters is given.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Detection delay, push | ≤ 50 ns | 38.8 ns | ss_cold, level 1.3 V | schematic |
| Detection delay, pull | ≤ 50 ns | 36.8 ns | ss_cold, level 1.3 V | schematic |
| Trip point, push, mean ± 3σ (30 samples) | 70 to 130 mV | 76.3 to 128.6 mV | ss_cold, level 1.3 V | schematic |
| Trip point, pull, mean ± 3σ (30 samples) | 70 to 130 mV | 77.8 to 124.1 mV | ss_cold and ff_hot | schematic |
| Quiescent current, enabled | ≤ 40 µA | 35.4 µA | tt | schematic |
| Power-down current | ≤ 1 µA | 0.49 µA | ff_hot, 85 C | schematic |
| Wake-up to valid detection | ≤ 1 µs | 0.63 µs | ss_cold | schematic |
| Misfires during wake-up (0, ±60 mV) | 0 | 0 | every corner | schematic |
| Push current, 0.5 to 1.3 V | 7.5 to 12.5 mA | 8.91 to 10.52 mA | ss_cold, ff_hot | schematic |
| Pull current, 0.5 to 1.3 V | 7.5 to 12.5 mA | 9.26 to 9.85 mA | ss_cold, ff_hot | schematic |
| Clean steps in the buck bench, tt | ≥ 2 | 2 | tt | schematic |
| Clean steps in the buck bench, every corner | ≥ 2 | 2 | every corner | schematic |
| Clean steps with the minimum output capacitor (5.6 nF) | ≥ 2 | 2 | every corner | schematic |
| Bias start-up, resistor voltage over VREF | 0.95 to 1.05 | 0.9994 to 0.9998 | ff_hot | schematic |
| Bias start-up at -40 and 85 C at each corner's supply | 0.95 to 1.05 | 0.9994 to 0.9998 | ff_hot, 85 C | schematic |
| Phase margin, lowest of the V-to-I loop and the four mirror-gate buffer loops | ≥ 45° | 56.8° | ss_cold (pull buffer, source on) | schematic |
| Model delay against the transistors | ≤ 20% | not measured | | model not built |
| Stretch: detection delay at tt | ≤ 25 ns | 30.0 ns (missed) | tt, level 1.3 V | schematic |
| Stretch: hysteresis | 10 to 30 mV | 8.97 to 14.99 mV (missed) | ff_hot, level 0.5 V | schematic |

Rows that are not met, and the parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Quick start

You need the tools below, with the SKY130 PDK under `$PDK_ROOT`. Two commands do the whole set-up and run:

```
make        # main job: the whole macro in the buck bench at tt, printing its figures
make test   # Python tests, then signoff run signoff/arnbb.toml over every row and corner
```

`make standin` runs the buck bench once with an ideal enhancer (the check that chose the bench values), and `make plots` remakes the datasheet plot from the main job.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high: enabled; low: powered down, both sources off |
| VREF | input | 0.6 V from the chip's reference, drives gates only |
| VCMD | input | envelope command, 0.4 to 1.4 V, loaded by two 90 kΩ dividers |
| VSNS | input | modulator output, sensed, loaded by two 90 kΩ dividers |
| IOUT | inout | push and pull current, 0.5 to 1.3 V. It must join VSNS at the output capacitor, which must be at least 5.6 nF |
| UP, DN | output | push or pull source on, CMOS levels |

The minimum output capacitance keeps a source from carrying the output past the opposite trip after it releases. It is the charge delivered after the release point over the narrowest window: 12.5 mA (the largest source current that the specification allows) times 64 ns (the longest effective release delay, from the swing past zero in the buck bench at each corner), over 142 mV (push release point plus pull trip point, mean less 3σ over the 30-sample trip runs), which gives 5.6 nF. The 4.7 nF of the buck bench is clean for the nominal part at every corner.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, installed on the machine. It runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` |
| ngspice | every bench (SKY130 models from `$PDK_ROOT/sky130A/libs.tech/combined`) |
| Python 3 with numpy and pytest | step counting, the loop bench and the tests |
| matplotlib | `make plots` only, installed by that target |
| make | the two commands above |

`.ci/run` installs make, numpy and pytest, runs `make test`, and prints `signoff/pending` and its wall time.

## Files

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (bias, level_shift, comparator, driver, sources) and the top level `arnbb.spice` with the wire loads between blocks |
| `benches/` | ngspice decks: delay, trip, supply, wake, drive, system, startup, and the buck bench with the ideal stand-in |
| `arnbb/` | Python: step counting for the buck bench, the loop-gain bench and the datasheet plot |
| `signoff/` | `arnbb.toml` (the configuration), the locked limits, and `pending` |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest tests and their inputs |
