"""Diffusion-length check"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = "level=0.5,1.3"
BENCHES = (
    ("signoff/level_shift.toml", "shift", ("threshold_push_mv", "threshold_pull_mv", "step_push_mv", "step_pull_mv",
                                           "half_step_push_mv", "half_step_pull_mv")),
    ("signoff/comparator.toml", "delay", ("delay_ns",)),
)

# The shift bench's own master units take their diffusion lengths from master_sa, which must
# follow the segments: drawn in the project as it is, none in the stripped copy.
DRAWN_MASTER = {"shift": "master_sa=1.58"}
THRESHOLD_MOVE_MV = 2.0
COPY_SKIPS = {"build", ".git", "__pycache__", ".pytest_cache"}

STRESS = re.compile(r"[ \t]+s[ab][ \t]*=[ \t]*(\S*)", re.IGNORECASE)
RESULT = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (\S.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class LodError(Exception):
    pass


def strip_stress(text):
    """Remove every sa= and sb= instance parameter from SPICE text, leaving comments alone."""
    lines = []
    for line in text.splitlines(keepends=True):
        if line.lstrip().startswith("*"):
            lines.append(line)
            continue
        body, mark, comment = line.partition("$")
        for match in STRESS.finditer(body):
            if not NUMBER.match(match.group(1)):
                raise LodError(f"garbled diffusion length: {match.group(0).strip()!r} in {line.strip()!r}")
        lines.append(STRESS.sub("", body) + mark + comment)
    return "".join(lines)


def parse_figures(output, bench, names, ignore=()):
    """Read the nominal figures of one bench from the output of signoff sim.

    Returns {(corner, point): {name: value}}, where point is the text of the bench
    parameters such as "level=0.5", without the parameters named in ignore.
    Every point must carry every name.
    """
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match or match.group(1) != bench or "mismatch" in match.group(3):
            continue
        values = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            values[name.strip()] = value.strip()
        figures = {}
        for name in names:
            if name not in values:
                raise LodError(f"{bench} {match.group(2)}{match.group(3)}: no {name} in {line.strip()!r}")
            if not NUMBER.match(values[name]):
                raise LodError(f"{bench} {match.group(2)}{match.group(3)}: {name} is {values[name]!r}")
            figures[name] = float(values[name])
        point = " ".join(item for item in match.group(3).split() if item.partition("=")[0] not in ignore)
        found[(match.group(2), point)] = figures
    if not found:
        raise LodError(f"no figures of {bench} in the output")
    return found


def moves(drawn, plain):
    """Each figure with and without the diffusion lengths and its move, for every point of both runs."""
    if set(drawn) != set(plain):
        raise LodError(f"the runs cover different points: {sorted(set(drawn) ^ set(plain))}")
    rows = []
    for key in sorted(drawn):
        for name, value in drawn[key].items():
            rows.append((*key, name, value, plain[key][name], value - plain[key][name]))
    return rows


def worst_move(rows, suffix, prefix=""):
    """The row whose move is largest in magnitude among figures that begin with prefix and end in suffix."""
    chosen = [row for row in rows if row[2].startswith(prefix) and row[2].endswith(suffix)]
    if not chosen:
        raise LodError(f"no figure begins with {prefix!r} and ends in {suffix}")
    return max(chosen, key=lambda row: abs(row[5]))


def copy_project(root, destination):
    """Copy the project without its build tree and strip the diffusion lengths from ip/*.spice."""
    root, destination = Path(root).resolve(), Path(destination).resolve()
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(root, destination, ignore=lambda folder, names: [n for n in names if n in COPY_SKIPS])
    circuits = sorted((destination / "ip").glob("*.spice"))
    if not circuits:
        raise LodError(f"{root}: no ip/*.spice to strip")
    for path in circuits:
        path.write_text(strip_stress(path.read_text()))
    return destination


def simulate(project, config, bench, corner, out, extra=()):
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", corner, "--samples", "0",
               "--at", LEVELS, *(arg for at in extra for arg in ("--at", at)), "--out", str(out), "-j", "2"]
    print(f"lod: {' '.join(command)} (in {project})", flush=True)
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    if result.returncode != 0:
        raise LodError(f"signoff sim {bench} at {corner} exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run_all(project, runs, drawn):
    figures = {}
    for config, bench, names in BENCHES:
        figures[bench] = {}
        extra = [DRAWN_MASTER[bench]] if drawn and bench in DRAWN_MASTER else []
        ignore = [at.partition("=")[0] for at in DRAWN_MASTER.values()]
        for corner in CORNERS:
            output = simulate(project, config, bench, corner, Path(runs) / f"{bench}_{corner}", extra)
            figures[bench].update(parse_figures(output, bench, names, ignore))
    return figures


def table(rows):
    lines = [f"{'bench':<6} {'corner':<8} {'point':<10} {'figure':<18} {'drawn':>9} {'no sa/sb':>9} {'move':>8}"]
    for bench, bench_rows in rows.items():
        for corner, point, name, drawn, plain, move in bench_rows:
            lines.append(f"{bench:<6} {corner:<8} {point:<10} {name:<18} {drawn:9.3f} {plain:9.3f} {move:8.3f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="threshold and delay with and without the drawn diffusion lengths")
    parser.add_argument("--copy", default="build/lod/project", help="where the stripped copy of the project goes")
    parser.add_argument("--runs", default="build/lod/runs", help="folder for the signoff sim runs")
    args = parser.parse_args(argv)
    runs = Path(args.runs).resolve()
    try:
        print("lod: with the drawn diffusion lengths", flush=True)
        drawn = run_all(Path.cwd(), runs / "drawn", True)
        print(f"lod: copying the project to {args.copy} without sa and sb", flush=True)
        copy = copy_project(Path.cwd(), args.copy)
        print("lod: without diffusion lengths", flush=True)
        plain = run_all(copy, runs / "plain", False)
        rows = {bench: moves(drawn[bench], plain[bench]) for bench in drawn}
    except LodError as error:
        print(f"lod: error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    worst = worst_move(rows["shift"], "_mv", "threshold_")
    print(f"threshold_move_mv = {abs(worst[5]):.3f}")
    for prefix in ("step_", "half_step_"):
        step = worst_move(rows["shift"], "_mv", prefix)
        print(f"{prefix}move_mv = {abs(step[5]):.3f}")
    delay = worst_move(rows["delay"], "_ns")
    print(f"delay_move_ns = {abs(delay[5]):.3f}")
    if abs(worst[5]) >= THRESHOLD_MOVE_MV:
        print(f"lod: threshold moves {worst[5]:.3f} mV ({worst[0]} {worst[1]} {worst[2]}), "
              f"not less than {THRESHOLD_MOVE_MV} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
