"""Step counting for the buck bench"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

WINDOW_V = 0.1
START_SHARE = 0.02
SETTLE_S = 100e-9
COLUMNS = ("time", "v(up)", "v(dn)", "v(vcmd)", "v(vsns)", "v(vdd)")


class BadWaveform(Exception):
    pass


@dataclass
class Step:
    start: float
    rising: bool
    push_fires: int
    pull_fires: int
    final_error: float
    swing_past: float

    @property
    def clean(self):
        right, wrong = (self.push_fires, self.pull_fires) if self.rising else (self.pull_fires, self.push_fires)
        return right == 1 and wrong == 0 and abs(self.final_error) < WINDOW_V


def read_table(path, columns=COLUMNS):
    """Read the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadWaveform(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BadWaveform(f"{path}: no column {', '.join(missing)}")
    try:
        rows = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadWaveform(f"{path}: unreadable sample ({error})") from None
    if rows.shape[1] != len(names) or not numpy.all(numpy.isfinite(rows)):
        raise BadWaveform(f"{path}: ragged or non-finite samples")
    time = rows[:, names.index("time")]
    if numpy.any(numpy.diff(time) < 0):
        raise BadWaveform(f"{path}: time runs backwards")
    return {name: rows[:, names.index(name)] for name in columns}


def flag_threshold(table):
    """Half the supply, where a CMOS flag is taken to switch."""
    threshold = 0.5 * float(numpy.median(table["v(vdd)"]))
    if threshold <= 0:
        raise BadWaveform("the supply column is not positive")
    return threshold


def rising_edges(signal, threshold):
    """Indices where the signal crosses the threshold going up."""
    high = signal > threshold
    return numpy.flatnonzero(~high[:-1] & high[1:]) + 1


def step_starts(time, command):
    """Indices where the command leaves its present level by a share of its swing, and the direction.

    The level is taken again SETTLE_S after each start, so a step back to a third level (a step
    taken from where the output stands) is found as well as a step between two levels."""
    low, high = float(command.min()), float(command.max())
    swing = high - low
    if swing < WINDOW_V:
        raise BadWaveform(f"the command swings only {swing * 1000:.1f} mV, so it holds no step")
    tolerance = START_SHARE * swing
    starts = []
    level = float(command[0])
    index = 1
    while index < len(command):
        away = numpy.flatnonzero(numpy.abs(command[index:] - level) > tolerance)
        if not len(away):
            break
        index += int(away[0])
        starts.append((index, bool(command[index] > level)))
        settled = int(numpy.searchsorted(time, time[index] + SETTLE_S))
        if settled >= len(command):
            break
        level = float(command[settled])
        index = settled + 1
    return starts


def count_steps(table):
    """Each command step with the sources that fired before the next one and the error it left."""
    time, command, sense = table["time"], table["v(vcmd)"], table["v(vsns)"]
    threshold = flag_threshold(table)
    push_edges = rising_edges(table["v(up)"], threshold)
    pull_edges = rising_edges(table["v(dn)"], threshold)
    starts = step_starts(time, command)
    if not starts:
        raise BadWaveform("the command holds no step")
    steps = []
    for number, (begin, rising) in enumerate(starts):
        end = starts[number + 1][0] if number + 1 < len(starts) else len(time)
        error = command[begin:end] - sense[begin:end]
        pushes = push_edges[(push_edges >= begin) & (push_edges < end)]
        pulls = pull_edges[(pull_edges >= begin) & (pull_edges < end)]

        # swing past zero error toward the other trip, after the right source first fired
        fired = pushes if rising else pulls
        after = error[fired[0] - begin:] if len(fired) else error[:0]
        swing = float(-after.min() if rising else after.max()) if len(after) else math.nan

        steps.append(Step(
            start=float(time[begin]),
            rising=rising,
            push_fires=len(pushes),
            pull_fires=len(pulls),
            final_error=float(error[-1]),
            swing_past=swing,
        ))
    return steps


def report(path):
    steps = count_steps(read_table(path))
    for number, step in enumerate(steps, 1):
        side = "up" if step.rising else "down"
        print(f"step {number} ({side} at {step.start * 1e6:.2f} us): push fired {step.push_fires}, "
              f"pull fired {step.pull_fires}, final error {step.final_error * 1000:.1f} mV, "
              f"swing past zero {step.swing_past * 1000:.1f} mV, {'clean' if step.clean else 'not clean'}")
    for side, rising in (("up", True), ("down", False)):
        swings = [step.swing_past for step in steps if step.rising == rising and not math.isnan(step.swing_past)]
        if swings:
            print(f"swing_past_{side}_mv = {max(swings) * 1000:.2f}")
    print(f"steps = {len(steps)}")
    print(f"clean_steps = {sum(step.clean for step in steps)}")


def run_post(argv, default_file, verb, report_one):
    """Report on each waveform file named, or on the run folder's own file."""
    names = argv or [str(Path(os.environ.get("SIGNOFF_DIR", ".")) / default_file)]
    try:
        for name in names:
            print(f"{verb} in {name}")
            report_one(name)
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return run_post(argv, "system.dat", "counting steps", report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
