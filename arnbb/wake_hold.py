"""Flag edges for the wake-up hold bench

With the error outside the window as EN rises, the right flag must rise once and stay on to the
end of the run, and the other flag must never rise. A run holds if its right flag shows exactly one
edge, a rise, and its wrong flag none."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from arnbb.steps import BadWaveform, flag_threshold, read_table, rising_edges, run_post

COLUMNS = ("time", "v(up)", "v(dn)", "v(en)", "v(vdd)")
HOLD_AFTER_EN_S = 1e-6
SIDES = (("push", "v(up)", "v(dn)"), ("pull", "v(dn)", "v(up)"))


@dataclass
class Wake:
    edges: int
    drops: int
    wrong_rises: int
    wake_s: float


def falling_edges(signal, threshold):
    """Indices where the signal crosses the threshold going down."""
    return rising_edges(-signal, -threshold)


def read_wake(table, right, wrong):
    """Edges of the right flag and rises of the wrong one, and the time from EN to the first rise."""
    time = table["time"]
    threshold = flag_threshold(table)
    enabled = rising_edges(table["v(en)"], threshold)
    if len(enabled) != 1:
        raise BadWaveform(f"EN rises {len(enabled)} times, not once")
    t_en = float(time[enabled[0]])
    if time[-1] - t_en < HOLD_AFTER_EN_S:
        raise BadWaveform(f"the run ends {(time[-1] - t_en) * 1e6:.2f} us after EN, short of "
                          f"{HOLD_AFTER_EN_S * 1e6:.1f} us")
    rises = rising_edges(table[right], threshold)
    falls = falling_edges(table[right], threshold)
    drops = falls[falls > rises[0]] if len(rises) else falls[:0]
    return Wake(
        edges=len(rises) + len(falls),
        drops=len(drops),
        wrong_rises=len(rising_edges(table[wrong], threshold)),
        wake_s=float(time[rises[0]]) - t_en if len(rises) else float("nan"),
    )


def report(folder):
    folder = Path(folder)
    wrong = 0
    for side, right, other in SIDES:
        found = read_wake(read_table(folder / f"wake_hold_{side}.dat", COLUMNS), right, other)
        flag = right[2:-1].upper()
        print(f"{side}: {flag} shows {found.edges} edges, drops {found.drops} times after its first rise, "
              f"first rise {found.wake_s * 1e6:.3f} us after EN; the other flag rises {found.wrong_rises} times")
        print(f"{side}_edges = {found.edges}")
        print(f"{side}_drops = {found.drops}")
        if found.wake_s == found.wake_s:
            print(f"{side}_wake_us = {found.wake_s * 1e6:.4f}")
        wrong += found.wrong_rises
    print(f"wrong_rises = {wrong}")


def main(argv):
    return run_post(argv, ".", "reading the wake-up flags", report)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
