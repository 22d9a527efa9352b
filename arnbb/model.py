"""Model bench"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

from arnbb import steps
from arnbb.loop import LoopError, assemble, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "ip" / "arnbb.spice"

LEVELS = (0.5, 1.3)
LOADS = (0.5, 0.9, 1.3)
OVERDRIVES = {20: 0.02, 50: 0.05, 100: 0.1}
FIT_TOLERANCE = 0.15
WINDOW_GAIN = 1 / 6
RECORD = {"rise_start": 2e-6, "fall_start": 17e-6, "low": 0.5, "high": 1.3}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class ModelError(Exception):
    pass


# Read the named figures that a run printed. The last print of a name counts.
def read_values(text, names, what):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise ModelError(f"{what}: no value printed for {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise ModelError(f"{what}: {name} is not a number ({found[name.lower()]})")
        if not math.isfinite(value):
            raise ModelError(f"{what}: {name} is not finite")
        values[name] = value
    return values


# Keep the title line first, swap the includes for this run's files, and set parameters last.
def compose(deck, header, includes, params=None, cells=None):
    lines = deck.splitlines()
    if not lines:
        raise ModelError("empty deck")
    body = [lines[0], f".include {header}"]
    if cells:
        body.append(f".include {cells}")
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            name = fields[1].strip("'\"")
            if name not in includes:
                raise ModelError(f"deck includes {name}, which this run does not provide")
            body.append(f".include {includes[name]}")
        elif fields and fields[0].lower() == ".end":
            continue
        else:
            body.append(line)
    body += [f".param {name}={value}" for name, value in (params or {}).items()]
    body.append(".end")
    return "\n".join(body) + "\n"


# time for the normalised preamp to swing from its rest to zero
def preamp_delay(tau, width, rest, overdrive):
    return tau * numpy.log1p(numpy.tanh(rest / width) / numpy.tanh(overdrive / width))


# one width for both levels, one lag per level, least squares on relative error
def fit_preamp(runs):
    """runs: [(rest, [(overdrive, delay), ...]), ...] -> (width, [tau, ...], worst relative error)"""
    if not runs or any(len(points) < 2 for _, points in runs):
        raise ModelError("the preamp fit needs at least two overdrives at each level")
    for rest, points in runs:
        numbers = [rest] + [value for point in points for value in point]
        if not all(math.isfinite(value) and value > 0 for value in numbers):
            raise ModelError("the preamp fit needs positive finite rests, overdrives and delays")

    def solve(width):
        taus, residuals = [], []
        for rest, points in runs:
            shape = numpy.array([preamp_delay(1.0, width, rest, overdrive) for overdrive, _ in points])
            delay = numpy.array([delay for _, delay in points])
            tau = float(numpy.sum(shape / delay) / numpy.sum((shape / delay) ** 2))
            taus.append(tau)
            residuals.extend(tau * shape / delay - 1)
        residuals = numpy.array(residuals)
        return float(numpy.sum(residuals ** 2)), taus, float(numpy.max(numpy.abs(residuals)))

    grid = numpy.logspace(-3, 1, 161)
    costs = [solve(width)[0] for width in grid]
    best = int(numpy.argmin(costs))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    width = math.exp((low + high) / 2)
    _, taus, worst = solve(width)
    if not (math.isfinite(width) and all(math.isfinite(tau) and tau > 0 for tau in taus)):
        raise ModelError("the preamp fit gave no finite lag")
    if worst > FIT_TOLERANCE:
        raise ModelError(f"the preamp fit misses a delay by {worst * 100:.1f}%")
    return width, taus, worst


# release lag, falling from the fired level toward zero error past the lowered threshold
def release_tau(width, trip, hysteresis, overdrive, delay):
    start = math.tanh((overdrive + hysteresis) / width)
    end = math.tanh((hysteresis - trip) / width)
    if not (delay > 0 and end < 0 < start):
        raise ModelError("the release fit needs a positive delay and a trip above the hysteresis")
    return delay / math.log((start - end) / -end)


# extra lag of a moving tap over the plain tap of the comparator runs, as a time constant
def tap_lag(tap_ns, plain_ns, floor=0.1e-9):
    if not all(math.isfinite(value) and value > 0 for value in (tap_ns, plain_ns)):
        raise ModelError("the tap lag needs positive finite 63% times")
    return max((tap_ns - plain_ns) * 1e-9, floor)


# steered hysteresis of a setting: one full segment for HYS0, two for HYS1, one half segment for either
def steered(step, half, setting):
    if setting not in (0, 1, 2, 3):
        raise ModelError(f"setting {setting!r} is not 0 to 3")
    if not all(math.isfinite(value) for value in (step, half)):
        raise ModelError("the steered hysteresis needs finite steps")
    hys1, hys0 = divmod(setting, 2)
    return step * (hys0 + 2 * hys1) + half * (hys0 or hys1)


# full and half steps, least squares over the steered hysteresis of settings 1 to 3
def fit_steps(hysteresis):
    """hysteresis: {setting: threshold less release, mV} -> (step, half, worst residual), mV"""
    if sorted(hysteresis) != [1, 2, 3]:
        raise ModelError(f"the step fit needs settings 1, 2 and 3, not {sorted(hysteresis)}")
    values = [hysteresis[setting] for setting in (1, 2, 3)]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError("the step fit needs finite hysteresis values")
    rows = numpy.array([[steered(1, 0, setting), steered(0, 1, setting)] for setting in (1, 2, 3)])
    (step, half), *_ = numpy.linalg.lstsq(rows, numpy.array(values), rcond=None)
    if not (step > 0 and half > 0):
        raise ModelError(f"the step fit gives a full step of {step:.2f} mV and a half step of {half:.2f} mV")
    worst = max(abs(steered(step, half, setting) - hysteresis[setting]) for setting in (1, 2, 3))
    return float(step), float(half), float(worst)


# settled current against output voltage, as a quadratic about 0.9 V
def fit_current(loads, currents):
    loads = numpy.asarray(loads, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if loads.size < 3 or loads.size != currents.size or not numpy.all(numpy.isfinite(currents)):
        raise ModelError("the current fit needs three finite points")
    curvature, slope, middle = numpy.polyfit(loads - 0.9, currents, 2)
    return float(middle), float(slope), float(curvature)


# surge after closure, S exp(-t/tau), from its mean over 100 ns and its value at 500 ns
def fit_surge(settled, mean100, at500):
    first, late = mean100 - settled, at500 - settled
    if not all(math.isfinite(value) for value in (settled, mean100, at500)):
        raise ModelError("the surge fit needs finite currents")
    if first <= 0:
        return 0.0, 100e-9
    late = max(late, first * 1e-3)

    def ratio(tau):
        return math.exp(-500e-9 / tau) * (100e-9 / tau) / -math.expm1(-100e-9 / tau)

    wanted = late / first
    low, high = 1e-9, 1e-4
    if not ratio(low) < wanted < ratio(high):
        raise ModelError(f"the surge fit has no decay for a 500 ns share of {wanted:.3f}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if ratio(middle) < wanted:
            low = middle
        else:
            high = middle
    tau = math.sqrt(low * high)
    return first * (100e-9 / tau) / -math.expm1(-100e-9 / tau), tau


# 10 to 90% rise time of an output that starts at low and should reach high
def rise_time(time, output, low, high, start):
    time = numpy.asarray(time, dtype=float)
    output = numpy.asarray(output, dtype=float)
    if time.size < 2 or time.size != output.size or not numpy.all(numpy.isfinite(output)):
        raise ModelError("the rise time needs a finite waveform")
    if high <= low:
        raise ModelError("the rise time needs a rising step")
    begin = numpy.flatnonzero(time >= start)
    if begin.size == 0 or output[begin[0]] >= low + 0.1 * (high - low):
        raise ModelError("the output is not below its 10% mark when the step starts")
    marks = []
    after = start
    for share in (0.1, 0.9):
        level = low + share * (high - low)
        index = numpy.flatnonzero((time >= after) & (output >= level))
        if index.size == 0:
            raise ModelError(f"the output never reaches {level:.3f} V after {after * 1e6:.2f} us")
        first = int(index[0])
        previous = first - 1
        step = output[first] - output[previous]
        crossing = time[first] if step <= 0 else time[previous] + (level - output[previous]) / step * (time[first] - time[previous])
        marks.append(float(crossing))
        after = crossing
    return marks[1] - marks[0]


# highest excursion above the settled level inside the window
def overshoot(time, output, level, start, stop):
    time = numpy.asarray(time, dtype=float)
    output = numpy.asarray(output, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not numpy.any(inside) or not numpy.all(numpy.isfinite(output[inside])):
        raise ModelError("the overshoot window holds no finite samples")
    return float(numpy.max(output[inside]) - level)


def read_record(path):
    try:
        return steps.read_table(path, ("time", "v(vcmd)", "v(vsns)"))
    except steps.BadWaveform as error:
        raise ModelError(str(error)) from None


def record_figures(table):
    time, output = table["time"], table["v(vsns)"]
    rise = rise_time(time, output, RECORD["low"], RECORD["high"], RECORD["rise_start"])
    peak = overshoot(time, output, RECORD["high"], RECORD["rise_start"], RECORD["fall_start"])
    return rise, peak


# larger of the push and pull errors, in percent of the transistor figure
def delay_error_pct(transistor, model):
    if set(transistor) != set(model) or not transistor:
        raise ModelError("the transistor and model delays are not for the same cases")
    errors = {}
    for case, reference in transistor.items():
        if not (reference > 0 and model[case] > 0):
            raise ModelError(f"delay {case} is not positive")
        errors[case] = 100 * abs(model[case] - reference) / reference
    case = max(errors, key=errors.get)
    return errors[case], case


class Bench:
    def __init__(self, header, cells, workdir):
        self.header = Path(header).resolve()
        self.cells = Path(cells).resolve()
        self.workdir = Path(workdir).resolve()
        self.macro_rest = self._macro_rest()
        try:
            top = assemble(TOP, self.cells.read_text())
        except LoopError as error:
            raise ModelError(str(error))
        self.transistors = self.workdir / "transistors.inc"
        self.transistors.write_text(top + self.macro_rest)

    @staticmethod
    def _macro_rest():
        lines = (BENCHES / "macro.inc").read_text().splitlines()
        kept = [line for line in lines if not (line.split()[:1] == [".include"] and line.split()[1].endswith("arnbb.spice"))]
        if len(kept) != len(lines) - 1:
            raise ModelError("macro.inc does not include the top level exactly once")
        return "\n".join(kept) + "\n"

    def run(self, name, deck, params=None, macro=None, block=False, expect=()):
        includes = {"buck.inc": BENCHES / "buck.inc"}
        if macro:
            includes["macro.inc"] = macro
        text = compose((BENCHES / deck).read_text(), self.header, includes, params, self.cells if block else None)
        print(f"model bench: running {name}", flush=True)
        try:
            log = run_ngspice((f"{name}.sp", text), self.workdir, name)
        except LoopError as error:
            raise ModelError(str(error)) from None
        if re.search(r"failed!", log):
            raise ModelError(f"{name}: a measure failed, see {name}.log")
        return read_values(log, expect, name)

    def write_model(self, parameters, corner):
        card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
        path = self.workdir / "model.inc"
        path.write_text(f"* arnbb model at {corner}, written by arnbb.model from the block runs\n"
                        f".model arnbb_fit arnbb {card}\n"
                        ".subckt arnbb VDD VSS EN VREF VCMD VSNS IOUT UP DN HYS1 HYS0\n"
                        "narnbb VDD VSS EN VREF VCMD VSNS IOUT UP DN HYS1 HYS0 arnbb_fit\n"
                        "* no switch gates in the model, so the delay bench's gate probes follow the flags\n"
                        "rpush UP push 1k\n"
                        "rpull DN pull 1k\n"
                        ".ends arnbb\n" + self.macro_rest)
        return path


def characterise(bench, vref):
    parameters = {"level_low": LEVELS[0], "level_high": LEVELS[1], "window_gain": WINDOW_GAIN}
    found = {}

    # shifter thresholds, steered steps and the comparator at each level
    push_runs, pull_runs = [], []
    steps_found = {"push": [], "pull": []}
    hysteresis_names = tuple(f"hysteresis_{side}_setting{setting}_mv" for side in ("push", "pull") for setting in (1, 2, 3))
    for tag, level in zip(("low", "high"), LEVELS):
        shift = bench.run(f"shift_{tag}", "shift.sp", {"level": level}, block=True,
                          expect=("threshold_push_mv", "threshold_pull_mv", *hysteresis_names))
        for side in ("push", "pull"):
            step, half, worst = fit_steps({setting: shift[f"hysteresis_{side}_setting{setting}_mv"] for setting in (1, 2, 3)})
            steps_found[side].append((step, half))
            print(f"model bench: level {level} V: {side} steps {step:.2f} and {half:.2f} mV, "
                  f"worst fit error {worst:.3f} mV", flush=True)
        offset = (shift["threshold_push_mv"] + shift["threshold_pull_mv"]) / 6000
        names = ("trip_mv", "release_mv", "release_rise_ns", "release_fall_ns",
                 *(f"{side}{od}_ns" for side in ("rise", "fall") for od in OVERDRIVES))
        comparator = bench.run(f"comparator_{tag}", "model_comparator.sp", {"level": level, "shift": offset},
                               block=True, expect=names)
        own = comparator["trip_mv"] / 1000
        rest = 3 * (offset + own)
        hysteresis = 3 * (comparator["trip_mv"] - comparator["release_mv"]) / 1000
        trips = {side: shift[f"threshold_{side}_mv"] / 1000 + 3 * own for side in ("push", "pull")}
        for side in ("push", "pull"):
            parameters[f"{side}_offset_{tag}"] = trips[side] - WINDOW_GAIN * vref
        found[tag] = {"shift": shift, "comparator": comparator, "rest": rest, "hysteresis": hysteresis, "trips": trips}
        push_runs.append((rest, [(od, comparator[f"rise{key}_ns"] * 1e-9) for key, od in OVERDRIVES.items()]))
        pull_runs.append((rest, [(od, comparator[f"fall{key}_ns"] * 1e-9) for key, od in OVERDRIVES.items()]))
        print(f"model bench: level {level} V: push trip {trips['push'] * 1000:.1f} mV, pull trip "
              f"{trips['pull'] * 1000:.1f} mV, hysteresis {hysteresis * 1000:.1f} mV", flush=True)

    # moving taps against the plain tap, averaged over both levels
    lags = {"push": [], "pull": []}
    for tag, level in zip(("low", "high"), LEVELS):
        taps = bench.run(f"taps_{tag}", "model_taps.sp", {"level": level}, block=True,
                         expect=("tap_push_ns", "tap_pull_ns", "tap_plain_ns"))
        for side in ("push", "pull"):
            lags[side].append(tap_lag(taps[f"tap_{side}_ns"], taps["tap_plain_ns"]))
    for side in ("push", "pull"):
        parameters[f"{side}_tap_tau"] = sum(lags[side]) / len(lags[side])
        print(f"model bench: {side} tap lag {parameters[f'{side}_tap_tau'] * 1e9:.2f} ns beyond the plain tap", flush=True)

    for side in ("push", "pull"):
        step = sum(full for full, _ in steps_found[side]) / len(steps_found[side])
        half = sum(half for _, half in steps_found[side]) / len(steps_found[side])
        parameters[f"{side}_step_gain"] = step / 1000 / vref
        parameters[f"{side}_half_gain"] = half / 1000 / vref
        found[f"{side}_steps_mv"] = (step, half)

    # preamp lags, then release lags at 50 mV
    hysteresis = max(sum(found[tag]["hysteresis"] for tag in ("low", "high")) / 2, 0.0)
    for side, runs, direction in (("push", push_runs, "rise"), ("pull", pull_runs, "fall")):
        width, taus, worst = fit_preamp(runs)
        parameters[f"{side}_width"] = width
        parameters[f"{side}_tau_low"], parameters[f"{side}_tau_high"] = taus
        parameters[f"{side}_hysteresis"] = hysteresis
        for tag in ("low", "high"):
            parameters[f"{side}_release_{tag}"] = release_tau(
                width, found[tag]["trips"][side], hysteresis, OVERDRIVES[50],
                found[tag]["comparator"][f"release_{direction}_ns"] * 1e-9)
        print(f"model bench: {side} preamp width {width * 1000:.1f} mV, lags {taus[0] * 1e9:.1f} and "
              f"{taus[1] * 1e9:.1f} ns, worst fit error {worst * 100:.1f}%", flush=True)

    # driver, interlock and ready flag in place with the bias and sources
    driver = bench.run("driver", "model_driver.sp", block=True,
                       expect=("ready_ns", "up_on_ns", "up_off_ns", "dn_on_ns", "dn_off_ns", "handover_ns"))
    if driver["ready_ns"] > 1500:
        raise ModelError(f"the ready flag rose {driver['ready_ns']:.0f} ns after EN, after the driver run's first edge")
    floor = 0.1e-9
    drive_on = max((driver["up_on_ns"] + driver["dn_on_ns"]) / 2 * 1e-9, floor)
    drive_off = max((driver["up_off_ns"] + driver["dn_off_ns"]) / 2 * 1e-9, floor)
    parameters["drive_tau_on"] = drive_on / math.log(2)
    parameters["drive_tau_off"] = drive_off / math.log(2)
    parameters["dead_tau"] = max(driver["handover_ns"] * 1e-9 - drive_on, floor) / math.log(2)
    parameters["ready_tau"] = driver["ready_ns"] * 1e-9 / math.log(2)
    found["driver"] = driver

    # source currents and their surge
    drives = {}
    for load in LOADS:
        drives[load] = bench.run(f"drive_{load}", "drive.sp", {"vload": load}, macro=bench.transistors,
                                 expect=("source_ma", "source_mean100_ma", "source_500ns_ma",
                                         "sink_ma", "sink_mean100_ma", "sink_500ns_ma"))
    for side, name in (("push", "source"), ("pull", "sink")):
        middle, slope, curvature = fit_current(LOADS, [drives[load][f"{name}_ma"] * 1e-3 for load in LOADS])
        parameters[f"{side}_current"], parameters[f"{side}_slope"], parameters[f"{side}_curvature"] = middle, slope, curvature
        surge, tau = fit_surge(*(drives[0.9][f"{name}{suffix}"] * 1e-3 for suffix in ("_ma", "_mean100_ma", "_500ns_ma")))
        parameters[f"{side}_surge"], parameters[f"{side}_surge_tau"] = surge, tau
    found["drive"] = drives

    # pin currents
    supply = bench.run("supply", "supply.sp", {"level": 0.9}, macro=bench.transistors,
                       expect=("iq_ua", "ipd_ua", "icmd_ua", "isns_ua"))
    parameters["iq"] = max(supply["iq_ua"], 0) * 1e-6
    parameters["ipd"] = max(supply["ipd_ua"], 0) * 1e-6
    if supply["icmd_ua"] <= 0:
        raise ModelError("the supply run gives no VCMD current")
    parameters["input_resistance"] = 0.9 / (supply["icmd_ua"] * 1e-6)
    found["supply"] = supply
    return parameters, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model at this corner and compare it with the transistors")
    parser.parse_args(argv)
    try:
        try:
            header = os.environ["SIGNOFF_HEADER"]
            cells = os.environ["SIGNOFF_NETLIST"]
            workdir = os.environ["SIGNOFF_DIR"]
            corner = os.environ.get("SIGNOFF_CORNER", "unknown")
            vref = float(os.environ["SIGNOFF_VREF"])
        except KeyError as missing:
            raise ModelError(f"{missing} is not set")
        except ValueError:
            raise ModelError("SIGNOFF_VREF is not a number")
        for path in (header, cells):
            if not Path(path).is_file():
                raise ModelError(f"{path} does not exist")
        bench = Bench(header, cells, workdir)

        print(f"model bench: characterising the blocks at {corner}", flush=True)
        parameters, found = characterise(bench, vref)
        model = bench.write_model(parameters, corner)
        for name, value in parameters.items():
            print(f"model parameter {name}: {value:.6g}", flush=True)

        # macro delay on transistors and on the model, same deck
        transistor, fitted = {}, {}
        for level in LEVELS:
            for name, macro, store in (("transistors", bench.transistors, transistor), ("model", model, fitted)):
                delays = bench.run(f"delay_{name}_{level}", "delay.sp", {"level": level}, macro=macro,
                                   expect=("delay_push_ns", "delay_pull_ns"))
                store[f"push at {level} V"] = delays["delay_push_ns"]
                store[f"pull at {level} V"] = delays["delay_pull_ns"]
        for case in transistor:
            print(f"model bench: delay {case}: transistors {transistor[case]:.2f} ns, model {fitted[case]:.2f} ns", flush=True)
            key = case.replace(" at ", "_").replace(" V", "").replace(".", "p")
            print(f"transistor_{key}_ns = {transistor[case]:.3f}")
            print(f"model_{key}_ns = {fitted[case]:.3f}")
        error, case = delay_error_pct(transistor, fitted)
        print(f"model bench: largest delay error is {case}", flush=True)
        print(f"delay_error_pct = {error:.2f}", flush=True)

        # hysteresis at setting 1, by the steering law and on the trip bench
        trip = bench.run("trip_model", "trip.sp", {"hys": 1}, macro=model,
                         expect=("hysteresis_push_mv", "hysteresis_pull_mv"))
        for side in ("push", "pull"):
            law = parameters[f"{side}_hysteresis"] * 1000 + steered(*found[f"{side}_steps_mv"], 1)
            print(f"model bench: {side} hysteresis at setting 1: {law:.2f} mV by the law, "
                  f"{trip[f'hysteresis_{side}_mv']:.2f} mV on the trip bench", flush=True)
            print(f"model_hysteresis_{side}_setting1_mv = {trip[f'hysteresis_{side}_mv']:.3f}")

        # envelope record on the model, with and without the enhancer
        figures = {}
        for name, enhancer in (("with", 1), ("without", 0)):
            bench.run(f"envelope_{name}", "envelope.sp", {"enhancer": enhancer}, macro=model)
            record = bench.workdir / f"envelope_{name}.dat"
            (bench.workdir / "envelope.dat").replace(record)
            figures[name] = record_figures(read_record(record))
        for name, (rise, peak) in figures.items():
            print(f"rise_{name}_ns = {rise * 1e9:.1f}")
            print(f"overshoot_{name}_mv = {peak * 1000:.1f}")

        (bench.workdir / "model_fit.json").write_text(json.dumps(
            {"corner": corner, "parameters": parameters, "blocks": found,
             "delay_transistors_ns": transistor, "delay_model_ns": fitted}, indent=1, default=str))
    except ModelError as error:
        print(f"arnbb.model: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
