"""Datasheet plots from bench runs"""

import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from arnbb import steps

DELAY_LEVEL_V = 0.9
DELAY_LIMIT_NS = 50
DELAY_LIMIT_OVERDRIVE_MV = 50
OVERDRIVES_V = (0.02, 0.035, 0.05, 0.075, 0.1)
LOADS_V = (0.5, 0.7, 0.9, 1.1, 1.3)
TRIP_LEVELS_V = (0.5, 1.3)
TRIP_SAMPLES = 30
TRIP_LIMITS_MV = (70, 130)
CURRENT_LIMITS_MA = (7.5, 12.5)

# signoff sim writes values.csv by specification row, not by figure
DELAY_ROWS = {"push": "detection_delay_push", "pull": "detection_delay_pull"}
DRIVE_ROWS = {"source": "source_current", "sink": "sink_current"}
TRIP_ROWS = ("trip_point_push", "trip_point_pull")
TRIP_FIGURES = {"push": "trip_push_mv", "pull": "trip_pull_mv"}

WAKE_COLUMNS = ("time", "v(en)", "v(up)", "v(dn)", "v(vcmd)", "v(vsns)")
ENVELOPE_COLUMNS = ("time", "v(up)", "v(dn)", "v(vcmd)", "v(vsns)", "v(vdd)")
COMMAND_MATCH_V = 0.02

SIZE_IN = (7, 4)
DPI = 90
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"_level_([-+.\deE]+)_sample_(\d+)$")


class PlotError(Exception):
    pass


@dataclass
class Value:
    row: str
    corner: str
    conditions: dict
    statistic: str
    value: float


def read_values(folder):
    """The rows of spec/values.csv that signoff sim leaves in its output folder."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the run did not finish")
    values = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise PlotError(f"{path}: no row, where and value columns")
        for line in reader:
            point, _, statistic = (line["where"] or "").partition(", ")
            words = point.split()
            try:
                number = float(line["value"])
                conditions = {name.lower(): float(word) for name, word in (one.split("=", 1) for one in words[1:] if "=" in one)}
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unreadable line {line}") from None
            if not words or not math.isfinite(number):
                raise PlotError(f"{path}: no corner or no finite value in line {line}")
            values.append(Value(line["row"], words[0], conditions, statistic, number))
    return values


def matches(value, conditions):
    return all(math.isclose(value.conditions.get(name, math.nan), number) for name, number in conditions.items())


def sweep(values, row, parameter, points, source, fixed=None):
    """The row's single value at each point of the parameter, in the order of the points."""
    found = []
    for point in points:
        conditions = (fixed or {}) | {parameter: point}
        chosen = [one.value for one in values if one.row == row and not one.statistic and matches(one, conditions)]
        if len(chosen) != 1:
            where = " ".join(f"{name}={number:g}" for name, number in conditions.items())
            raise PlotError(f"{source}: {row} has {len(chosen)} values at {where}, not one")
        found.append(chosen[0])
    return numpy.array(found)


def only_corner(values, source):
    corners = sorted({one.corner for one in values})
    if len(corners) != 1:
        raise PlotError(f"{source}: values at {len(corners)} corners ({', '.join(corners) or 'none'}), not one")
    return corners[0]


def corner_sweep(folder, rows, parameter, points, fixed=None):
    """A run folder of one corner: its corner name and each row's values over the points."""
    values = read_values(folder)
    return only_corner(values, folder), {name: sweep(values, row, parameter, points, folder, fixed) for name, row in rows.items()}


def read_figures(path, names):
    """The figures that a run printed as 'name = number', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such run log")
    printed = {}
    for name, word in FIGURE_LINE.findall(path.read_text(errors="replace")):
        printed.setdefault(name.lower(), []).append(word)
    figures = {}
    for name in names:
        words = printed.get(name, [])
        if len(words) != 1:
            raise PlotError(f"{path}: {name} was printed {len(words)} times, not once")
        try:
            number = float(words[0])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise PlotError(f"{path}: {name} = {words[0]} is not a finite number")
        figures[name] = number
    return figures


def trip_samples(folder, levels=TRIP_LEVELS_V, samples=TRIP_SAMPLES):
    """The corner, and each mismatch sample's push and pull trip point at each level as {level: {side: mV}}."""
    folder = Path(folder)
    values = read_values(folder)
    corner = only_corner(values, folder)

    # check that signoff kept every sample
    for level in levels:
        for row in TRIP_ROWS:
            if not any(one.row == row and one.statistic and math.isclose(one.conditions.get("level", math.nan), level) for one in values):
                raise PlotError(f"{folder}: values.csv has no {row} statistic at level {level:g} V, so a sample run failed")

    # read each sample's log
    runs = {}
    for log in sorted((folder / "spec" / "trip").glob("*/run.log")):
        if match := SAMPLE_FOLDER.search(log.parent.name):
            runs.setdefault(float(match[1]), []).append(read_figures(log, TRIP_FIGURES.values()))

    found = {}
    for level in levels:
        at_level = next((runs[key] for key in runs if math.isclose(key, level)), [])
        if len(at_level) != samples:
            raise PlotError(f"{folder}: {len(at_level)} sample runs at level {level:g} V, not {samples}")
        found[level] = {side: numpy.array([run[name] for run in at_level]) for side, name in TRIP_FIGURES.items()}
    return corner, found


def read_waveform(path, columns):
    """The named columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        return steps.read_table(path, columns)
    except steps.BadWaveform as error:
        raise PlotError(str(error)) from None


def rising_crossing(time, signal, level):
    """Time of the first rise through the level, interpolated between samples."""
    above = signal > level
    rises = numpy.flatnonzero(~above[:-1] & above[1:])
    if not len(rises):
        raise PlotError(f"the signal never rises through {level:g} V")
    index = rises[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def wake_time(table):
    """Time from EN to UP, each at half the enable level."""
    half = 0.5 * float(table["v(en)"].max())
    if half < 0.25:
        raise PlotError("EN never rises")
    return rising_crossing(table["time"], table["v(up)"], half) - rising_crossing(table["time"], table["v(en)"], half)


def envelope_records(folder):
    """The model bench's envelope records with and without the enhancer, which must share one command."""
    folder = Path(folder)
    records = {name: read_waveform(folder / f"envelope_{name}.dat", ENVELOPE_COLUMNS) for name in ("with", "without")}
    command = numpy.interp(records["without"]["time"], records["with"]["time"], records["with"]["v(vcmd)"])
    if numpy.max(numpy.abs(command - records["without"]["v(vcmd)"])) > COMMAND_MATCH_V:
        raise PlotError(f"{folder}: the records with and without the enhancer hold different commands")
    return records


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {picture}")


def system_plot(data, picture):
    table = steps.read_table(data)
    time = table["time"] * 1e6
    figure, (voltages, flags) = pyplot().subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=(3, 1))
    voltages.plot(time, table["v(vcmd)"], label="VCMD")
    voltages.plot(time, table["v(vsns)"], label="VSNS")
    voltages.set_ylabel("V")
    voltages.legend(loc="upper right")
    voltages.grid(alpha=0.3)
    flags.plot(time, table["v(up)"], label="UP")
    flags.plot(time, table["v(dn)"], label="DN")
    flags.set_ylabel("V")
    flags.set_xlabel("time (us)")
    flags.legend(loc="upper right")
    flags.grid(alpha=0.3)
    save(figure, picture)


def delay_plot(folders, picture):
    curves = []
    for folder in folders:
        print(f"reading delays in {folder}")
        curves.append(corner_sweep(folder, DELAY_ROWS, "overdrive", OVERDRIVES_V, {"level": DELAY_LEVEL_V}))

    figure, axes = pyplot().subplots(figsize=SIZE_IN)
    overdrive = 1000 * numpy.array(OVERDRIVES_V)
    for corner, delays in curves:
        color = COLORS.get(corner)
        axes.plot(overdrive, delays["push"], "o-", color=color, label=f"{corner} push")
        axes.plot(overdrive, delays["pull"], "s--", color=color, label=f"{corner} pull")
    axes.plot(DELAY_LIMIT_OVERDRIVE_MV, DELAY_LIMIT_NS, "kv")
    axes.annotate(f"limit at {DELAY_LIMIT_OVERDRIVE_MV} mV", (DELAY_LIMIT_OVERDRIVE_MV, DELAY_LIMIT_NS),
                  textcoords="offset points", xytext=(7, -3), fontsize="small")
    axes.set_xlabel("overdrive beyond the trip point (mV)")
    axes.set_ylabel("detection delay (ns)")
    axes.set_ylim(bottom=0)
    axes.set_title(f"Detection delay at {DELAY_LEVEL_V:g} V, extracted core, signoff sim delay")
    axes.legend(ncol=3, fontsize="small")
    axes.grid(alpha=0.3)
    save(figure, picture)


def trip_plot(folder, picture, samples=TRIP_SAMPLES):
    print(f"reading trip points in {folder}")
    corner, found = trip_samples(folder, samples=samples)

    figure, panels = pyplot().subplots(1, len(found), sharey=True, figsize=SIZE_IN)
    bins = numpy.arange(TRIP_LIMITS_MV[0] - 10, TRIP_LIMITS_MV[1] + 10.1, 5)
    for axes, (level, sides) in zip(numpy.atleast_1d(panels), found.items()):
        labels = [f"{side}, mean {trips.mean():.1f} mV, sigma {trips.std(ddof=1):.1f} mV" for side, trips in sides.items()]
        axes.hist(list(sides.values()), bins=bins, color=["tab:blue", "tab:orange"], label=labels)
        axes.margins(y=0.3)
        for limit in TRIP_LIMITS_MV:
            axes.axvline(limit, color="black", linestyle=":", label="limit" if limit == TRIP_LIMITS_MV[0] else None)
        axes.set_title(f"level {level:g} V", fontsize="medium")
        axes.set_xlabel("trip point (mV)")
        axes.legend(fontsize="small", loc="upper left")
        axes.grid(alpha=0.3)
    numpy.atleast_1d(panels)[0].set_ylabel("samples")
    figure.suptitle(f"Trip point, {samples} samples at {corner}, extracted core, signoff sim trip")
    save(figure, picture)


def drive_plot(folders, picture):
    curves = []
    for folder in folders:
        print(f"reading currents in {folder}")
        curves.append(corner_sweep(folder, DRIVE_ROWS, "vload", LOADS_V))

    figure, axes = pyplot().subplots(figsize=SIZE_IN)
    for corner, currents in curves:
        color = COLORS.get(corner)
        axes.plot(LOADS_V, currents["source"], "o-", color=color, label=f"{corner} source")
        axes.plot(LOADS_V, currents["sink"], "s--", color=color, label=f"{corner} sink")
    for limit in CURRENT_LIMITS_MA:
        axes.axhline(limit, color="black", linestyle=":")
        axes.annotate("limit", (LOADS_V[0], limit), textcoords="offset points", xytext=(0, 3), fontsize="small")
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("settled current (mA)")
    axes.set_ylim(CURRENT_LIMITS_MA[0] - 1.5, CURRENT_LIMITS_MA[1] + 1.5)
    axes.set_title("Source and sink current, extracted core, signoff sim drive")
    axes.legend(ncol=3, fontsize="small", loc="upper center")
    axes.grid(alpha=0.3)
    save(figure, picture)


def wake_plot(folder, picture):
    folder = Path(folder)
    print(f"reading the wake-up waveform in {folder}")
    table = read_waveform(folder / "wake.dat", WAKE_COLUMNS)
    delay = wake_time(table)
    error = 1000 * (table["v(vcmd)"] - table["v(vsns)"])
    applied = error[0]

    time = table["time"] * 1e6
    figure, (logic, difference) = pyplot().subplots(2, 1, sharex=True, figsize=SIZE_IN, height_ratios=(3, 1))
    logic.plot(time, table["v(en)"], label="EN")
    logic.plot(time, table["v(up)"], label=f"UP ({delay * 1e6:.2f} us after EN)")
    logic.plot(time, table["v(dn)"], label="DN")
    logic.set_ylabel("V")
    logic.legend(loc="center left", fontsize="small")
    logic.grid(alpha=0.3)
    difference.plot(time, error, color="tab:gray", label="VCMD - VSNS")
    difference.set_ylabel("mV")
    difference.set_xlabel("time (us)")
    difference.legend(loc="lower right", fontsize="small")
    difference.grid(alpha=0.3)
    logic.set_title(f"Wake-up at {folder.name}, error {applied:+.0f} mV, extracted core, signoff sim wake_plot", fontsize="medium")
    save(figure, picture)


def envelope_plot(folder, picture):
    print(f"reading the envelope records in {folder}")
    records = envelope_records(folder)

    figure, axes = pyplot().subplots(figsize=SIZE_IN)
    with_enhancer, without = records["with"], records["without"]
    axes.plot(with_enhancer["time"] * 1e6, with_enhancer["v(vcmd)"], color="black", linewidth=1, label="command (VCMD)")
    axes.plot(without["time"] * 1e6, without["v(vsns)"], color="tab:orange", label="output without the enhancer")
    axes.plot(with_enhancer["time"] * 1e6, with_enhancer["v(vsns)"], color="tab:blue", label="output with the enhancer")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("5 MHz envelope record, Verilog-A model, signoff sim model")
    axes.legend(fontsize="small", loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, picture)


# name: (function, whether it takes several run folders)
PLOTS = {
    "system": (system_plot, False),
    "delay": (delay_plot, True),
    "trip": (trip_plot, False),
    "drive": (drive_plot, True),
    "wake": (wake_plot, False),
    "envelope": (envelope_plot, False),
}


def main(argv):
    if len(argv) < 3 or argv[0] not in PLOTS or not PLOTS[argv[0]][1] and len(argv) != 3:
        print(f"usage: python3 -m arnbb.plots {{{','.join(PLOTS)}}} PICTURE.png RUN...\n"
              "delay and drive take one run folder a corner, the others one file or folder", file=sys.stderr)
        return 2
    function, several = PLOTS[argv[0]]
    picture, sources = Path(argv[1]), [Path(one) for one in argv[2:]]
    try:
        function(sources if several else sources[0], picture)
    except (PlotError, steps.BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
