"""Minimum output capacitance at each hysteresis setting"""

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from arnbb.steps import BadWaveform, flag_threshold, read_table, rising_edges, step_starts

SETTINGS = (0, 1, 2, 3)
SIDES = ("push", "pull")
STEPS = 6
TOLERANCE = 0.02
TRACE_OHM = 0.1
OPENING_S = 50e-9
COLUMNS = ("time", "v(up)", "v(dn)", "v(vcmd)", "v(vsns)", "v(vdd)", "v(iout)", "v(vout)")


class BadInput(Exception):
    pass


def read_values(folder):
    """Every value of every row that a signoff sim run left in its spec/values.csv, by row."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise BadInput(f"{path}: no such table; run the sweep first")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
            raise BadInput(f"{path}: no row, where and value columns")
        for line in table:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise BadInput(f"{path}: row {line['row']} at {line['where']} has no number") from None
            if not math.isfinite(number):
                raise BadInput(f"{path}: row {line['row']} at {line['where']} is not finite")
            values.setdefault(line["row"], []).append((number, line["where"]))
    return values


def pick(values, row, worst, where=("",)):
    """The worst (max or min) value of a row among those whose place starts with one of where."""
    found = [number for number, place in values.get(row, []) if place.startswith(tuple(where))]
    if not found:
        raise BadInput(f"no value of {row}" + f" at {where[0].strip()}" * bool(where[0]))
    return worst(found)


@dataclass
class Inputs:
    current_ma: dict
    nominal_ma: dict
    room_mv: float
    release_mv: dict = field(default_factory=dict)


def read_inputs(drive, room, release, corner):
    """Closure current at +3 sigma, nominal current and release points at the corner, and the room W."""
    drive, room, release = read_values(drive), read_values(room), read_values(release)
    where = f"{corner} "

    # current over the first 100 ns, +3 sigma and nominal
    current = {"push": pick(drive, "source_first_100ns_mismatch", max), "pull": pick(drive, "sink_first_100ns_mismatch", max)}
    nominal = {"push": pick(drive, "source_first_100ns", min, [where]), "pull": pick(drive, "sink_first_100ns", min, [where])}

    # each release with no steered segment to the opposite trip, mean - 3 sigma
    lowest = {name: pick(room, f"{name}_setting0_mismatch", min) for name in
              ("release_push", "release_pull", "trip_push", "trip_pull")}
    room_mv = min(lowest["release_push"] + lowest["trip_pull"], lowest["release_pull"] + lowest["trip_push"])

    # release point at each setting at the corner, the latest over the levels
    # A setting given on the command line is printed as 1.0, one from a row's own list as 1.
    points = {setting: {side: pick(release, f"release_{side}", max, [f"{where}hys={setting} ", f"{where}hys={setting:.1f} "])
                        for side in SIDES} for setting in SETTINGS}
    for side in SIDES:
        if current[side] <= 0 or nominal[side] <= 0:
            raise BadInput(f"the {side} current is not positive")
    if room_mv <= 0:
        raise BadInput(f"the room W is {room_mv:.1f} mV")
    return Inputs(current, nominal, room_mv, points)


@dataclass
class Step:
    capacitance_nf: float
    side: str
    current_ma: float
    delay_ns: float
    next_nf: float
    delivered_nc: float

    @property
    def charge_nc(self):
        return self.current_ma * self.delay_ns / 1000


def released_charge(table, release_mv):
    """Charge that each source delivers after the error has crossed its own release point, in nC.

    The source current is read across the bench's trace resistor from IOUT to the output node.
    It is summed from the crossing until the flag has fallen and the switch has opened."""
    time = table["time"]
    try:
        threshold = flag_threshold(table)
    except BadWaveform as error:
        raise BadInput(str(error)) from None
    error = table["v(vcmd)"] - table["v(vsns)"]
    current = (table["v(iout)"] - table["v(vout)"]) / TRACE_OHM
    starts = step_starts(time, table["v(vcmd)"])
    charges = {}
    for side, flag, sign in (("push", "v(up)", 1.0), ("pull", "v(dn)", -1.0)):
        begins = [index for index, rising in starts if rising == (sign > 0)]
        if not begins:
            raise BadInput(f"the command holds no {side} step")
        edges = rising_edges(table[flag], threshold)
        edges = edges[edges >= begins[0]]
        if not len(edges):
            raise BadInput(f"the {side} source never fired")
        fired = int(edges[0])

        # first crossing of the release point after the firing, then the flag's fall
        inside = numpy.flatnonzero(sign * error[fired:] < release_mv[side] / 1000)
        if not len(inside):
            raise BadInput(f"the {side} error never came back to its release point")
        crossed = fired + int(inside[0])
        low = numpy.flatnonzero(table[flag][crossed:] < threshold)
        if not len(low):
            raise BadInput(f"the {side} flag never fell after the release point")
        fell = crossed + int(low[0])
        end = int(numpy.searchsorted(time, time[fell] + OPENING_S))
        if end >= len(time):
            raise BadInput(f"the {side} run ends before its switch has opened")

        # trapezoids of the source's own current, in its own direction
        flowing = numpy.clip(sign * current[crossed:end + 1], 0, None)
        charges[side] = float(numpy.sum(0.5 * (flowing[1:] + flowing[:-1]) * numpy.diff(time[crossed:end + 1]))) * 1e9
    return charges


def step(inputs, setting, capacitance_nf, delivered_nc):
    """One substitution C' = I t(C) / (W - S) on each side, with the side that needs the most.

    t is the nominal part's charge after the release point over its current, so I t is that
    charge scaled to the current at +3 sigma."""
    best = None
    for side in SIDES:
        steered = inputs.release_mv[0][side] - inputs.release_mv[setting][side]
        room = inputs.room_mv - steered
        if room <= 0:
            raise BadInput(f"setting {setting} leaves no room on the {side} side ({room:.1f} mV)")
        if delivered_nc[side] < 0:
            raise BadInput(f"the {side} charge is negative")
        delay = 1000 * delivered_nc[side] / inputs.nominal_ma[side]
        needed = inputs.current_ma[side] * delay / room
        if best is None or needed > best.next_nf:
            best = Step(capacitance_nf, side, inputs.current_ma[side], delay, needed, delivered_nc[side])
    return best


def solve(inputs, setting, charge_at, start_nf, steps=STEPS, tolerance=TOLERANCE):
    """Iterate from start_nf until C moves by less than tolerance, at most steps times."""
    taken = []
    capacitance = start_nf
    for _ in range(steps):
        taken.append(step(inputs, setting, capacitance, charge_at(setting, capacitance)))
        if abs(taken[-1].next_nf - capacitance) < tolerance * capacitance:
            return taken, True
        capacitance = taken[-1].next_nf
    return taken, False


def system_runner(signoff, config, corner, folder, release_mv):
    """A function that runs the buck bench at a setting and capacitance and returns both released charges."""
    def charge_at(setting, capacitance_nf):
        out = Path(folder) / f"setting{setting}_{capacitance_nf:.3f}nf"
        command = [signoff, "sim", config, "system", "--corner", corner, "--samples", "0",
                   "--at", f"hys={setting}", "--at", f"cbuck={capacitance_nf:.3f}n", "--at", "ripple=0",
                   "--at", "cmd_from=0.4", "--at", "cmd_to=1.4", "--at", "back=0", "--out", str(out), "-j", "1"]
        print(f"running {' '.join(command)}", flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode not in (0, 1):
            raise BadInput(f"the system run at setting {setting} and {capacitance_nf:.3f} nF failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        found = sorted(out.glob("spec/system/*/system.dat"))
        if len(found) != 1:
            raise BadInput(f"{out}: expected one system.dat, found {len(found)}")
        try:
            table = read_table(found[0], COLUMNS)
        except BadWaveform as error:
            raise BadInput(str(error)) from None
        return released_charge(table, release_mv[setting])
    return charge_at


def report(setting, taken, converged):
    for number, one in enumerate(taken, 1):
        print(f"setting {setting} step {number}: at {one.capacitance_nf:.2f} nF the {one.side} side gives "
              f"I {one.current_ma:.2f} mA, t {one.delay_ns:.1f} ns, I x t {one.charge_nc:.3f} nC, C {one.next_nf:.2f} nF "
              f"(nominal charge after the release point {one.delivered_nc:.4f} nC)")
    last = taken[-1]
    if not converged:
        print(f"setting {setting}: C still moved by more than {TOLERANCE:.0%} after {len(taken)} steps")
        return
    print(f"cmin_setting{setting}_nf = {last.next_nf:.3f}")
    print(f"charge_setting{setting}_nc = {last.charge_nc:.4f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m arnbb.cmin")
    parser.add_argument("--drive", required=True, help="signoff sim folder of the drive bench's first-100-ns rows")
    parser.add_argument("--room", required=True, help="signoff sim folder of the trip bench at setting 0 with mismatch")
    parser.add_argument("--release", required=True, help="signoff sim folder of the nominal release points at the corner")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--start", type=float, default=4.7, help="first capacitance in nF")
    parser.add_argument("--config", default="sweeps/sweeps.toml")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--out", default="build/cmin/system")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--settings", default="0,1,2,3", help="settings to solve, with commas between them")
    args = parser.parse_args(argv)
    try:
        chosen = [int(word) for word in args.settings.split(",")]
        if not chosen or not set(chosen) <= set(SETTINGS):
            raise BadInput(f"--settings takes some of {', '.join(map(str, SETTINGS))}")
        inputs = read_inputs(args.drive, args.room, args.release, args.corner)
        print(f"I at +3 sigma: push {inputs.current_ma['push']:.2f} mA, pull {inputs.current_ma['pull']:.2f} mA")
        print(f"nominal I at {args.corner}: push {inputs.nominal_ma['push']:.2f} mA, pull {inputs.nominal_ma['pull']:.2f} mA")
        print(f"W = {inputs.room_mv:.1f} mV")
        for setting in SETTINGS:
            print(f"release at setting {setting}: push {inputs.release_mv[setting]['push']:.1f} mV, "
                  f"pull {inputs.release_mv[setting]['pull']:.1f} mV")
        charge_at = system_runner(args.signoff, args.config, args.corner, args.out, inputs.release_mv)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda setting: solve(inputs, setting, charge_at, args.start), chosen))
    except (BadInput, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for setting, (taken, converged) in zip(chosen, results):
        report(setting, taken, converged)
    print("setting  I (mA)  t(C) (ns)  I x t (nC)  C (nF)")
    for setting, (taken, converged) in zip(chosen, results):
        last = taken[-1]
        print(f"{setting:7d}  {last.current_ma:6.2f}  {last.delay_ns:9.1f}  {last.charge_nc:10.3f}  {last.next_nf:6.2f}"
              + "" * converged + "  not converged" * (not converged))
    return 0 if all(converged for _, converged in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
