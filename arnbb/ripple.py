"""Firing count for the ripple crossing bench"""

import sys
from dataclasses import dataclass

import numpy

from arnbb.steps import WINDOW_V, BadWaveform, flag_threshold, read_table, rising_edges, run_post

REST_V = 0.01


@dataclass
class Crossings:
    push_firings: int
    pull_firings: int
    other_firings: int
    wake_firings: int


def count_firings(table):
    """Source firings while the command stands above its resting level, below it, and elsewhere."""
    command = table["v(vcmd)"]
    threshold = flag_threshold(table)

    # split the run by where the command stands against its resting level
    offset = command - command[0]
    if offset.max() <= WINDOW_V:
        raise BadWaveform(f"the command rises only {offset.max() * 1000:.1f} mV, short of the push window edge")
    if offset.min() >= -WINDOW_V:
        raise BadWaveform(f"the command falls only {-offset.min() * 1000:.1f} mV, short of the pull window edge")
    if abs(offset[-1]) > REST_V:
        raise BadWaveform("the run ends before the command returns to its resting level")
    push_phase = offset > REST_V
    pull_phase = offset < -REST_V
    first = int(numpy.flatnonzero(push_phase | pull_phase)[0])

    # count each flag's rising edges in each part, wake-up apart
    up = rising_edges(table["v(up)"], threshold)
    down = rising_edges(table["v(dn)"], threshold)
    woken = numpy.concatenate([up, down]) < first
    up, down = up[up >= first], down[down >= first]
    return Crossings(
        push_firings=int(push_phase[up].sum()),
        pull_firings=int(pull_phase[down].sum()),
        other_firings=int((~push_phase[up]).sum() + (~pull_phase[down]).sum()),
        wake_firings=int(woken.sum()),
    )


def report(path):
    found = count_firings(read_table(path))
    print(f"push crossing: push fired {found.push_firings}")
    print(f"pull crossing: pull fired {found.pull_firings}")
    print(f"firings outside their own crossing: {found.other_firings}")
    print(f"firings before the first crossing, during wake-up: {found.wake_firings}")
    print(f"push_firings = {found.push_firings}")
    print(f"pull_firings = {found.pull_firings}")
    print(f"other_firings = {found.other_firings}")
    print(f"wake_firings = {found.wake_firings}")


def main(argv):
    return run_post(argv, "ripple.dat", "counting firings", report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
