# Loop gain and phase margin
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    name: str
    cell: str
    node: str
    terminal: str = "g"
    devices: tuple = ()
    instance: str = None
    state: dict = field(default_factory=dict)


# Each loop is broken where the named devices of one cell (by default every device
# whose terminal is on the node) meet the node. Devices are found by that net, so an
# extracted cell serves as long as the net keeps its label. state overrides BENCH_STATE,
# for example which source is switched on.
LOOPS = (
    Loop("vtoi", "bias", "pg"),
    Loop("push_on", "sources", "gp", devices=("xmpr",), state={"error": 0.25}),
    Loop("push_off", "sources", "gp", devices=("xmpr",)),
    Loop("pull_on", "sources", "gn", devices=("xmnr",), state={"error": -0.25}),
    Loop("pull_off", "sources", "gn", devices=("xmnr",)),
)

BENCH_STATE = {"level": 0.9, "error": 0.0, "vload": 0.9}

TERMINALS = {"d": 0, "g": 1, "s": 2, "b": 3}
PROBE_NODE = "loopbrk"
SETTLE_TOL = 0.01
RAMP = "2u"
SETTLE = "6u"
FREQ = "dec 40 10 10g"

BENCH = """* loop gain bench
.include {header}
.include {netlist}
.param {params}
.param loop_vac={vac} loop_iac=0

vsup vdd 0 {supply}
ven en vdd 0
vref vref 0 {{vref}}
vcmds cmds 0 {{level+error}}
rcmd cmds vcmd 50
vsnss snss 0 {{level}}
rsns snss vsns 2
csns vsns 0 4.7n
viout iout 0 {{vload}}

* hysteresis setting 1, HYS1 low and HYS0 high
xdut vdd 0 en vref vcmd vsns iout up dn 0 vdd arnbb loop_vac={{loop_vac}} loop_iac={{loop_iac}}

* next-stage inputs
xupn upb up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xupp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdnn dnb dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
{extra}
.control
set num_threads=1
set filetype=ascii
{control}
.endc
.end
"""

SETTLE_CONTROL = f"""option method=gear
tran 10n {SETTLE} uic
wrnodev settled.ic"""

AC_CONTROL = f"""op
write op_v.raw
ac {FREQ}
write ac_v.raw
alterparam loop_vac=0
alterparam loop_iac=1
reset
op
write op_i.raw
ac {FREQ}
write ac_i.raw"""

# catch errors that ngspice reports and carries on after
LOG_FAILURES = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*singular matrix|.*transient op failed"
    r"|.*could not find a valid modelname|.*unknown subckt|.*no such vector"
    r"|.*simulation interrupted)", re.IGNORECASE)


# read an ngspice raw file, ascii or binary
def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise LoopError(f"{path}: empty raw file")
    return plots[-1]


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise LoopError(f"{path}: truncated header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise LoopError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise LoopError(f"{path}: truncated variable list")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise LoopError(f"{path}: garbled variable list")
                names.append(fields[1].lower())
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise LoopError(f"{path}: no point count")
    if not names:
        raise LoopError(f"{path}: no variables")
    is_complex = "complex" in header.get("flags", "").lower()
    width = len(names) * (2 if is_complex else 1)
    if line.startswith("Binary:"):
        size = points * width * 8
        block = data[position:position + size]
        if len(block) != size:
            raise LoopError(f"{path}: truncated binary data")
        values = np.frombuffer(block, dtype="<f8").reshape(points, width)
        position += size
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, position = _read_ascii_values(data, position, points, len(names), is_complex, path)
    return {"plot": header.get("plotname", ""),
            "vectors": {name: values[:, index] for index, name in enumerate(names)}}, position


def _read_ascii_values(data, position, points, count, is_complex, path):
    rows = []
    tokens = []
    next_plot = data.find(b"\nTitle:", position)
    stop = len(data) if next_plot < 0 else next_plot + 1
    for token in data[position:stop].decode("latin-1").split():
        tokens.append(token)
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise LoopError(f"{path}: truncated values ({len(tokens)} of {expected} fields)")
    for row in range(points):
        chunk = tokens[row * (count + 1):(row + 1) * (count + 1)]
        if chunk[0] != str(row):
            raise LoopError(f"{path}: garbled values at point {row}")
        try:
            if is_complex:
                parts = [token.split(",") for token in chunk[1:]]
                rows.append([complex(float(part[0]), float(part[1])) for part in parts])
            else:
                rows.append([float(token) for token in chunk[1:]])
        except (ValueError, IndexError):
            raise LoopError(f"{path}: garbled value at point {row}")
    values = np.array(rows, dtype=complex if is_complex else float)
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{path}: values that are not finite")
    return values, stop


# combine Tian's two injections into the return ratio at node_b, the broken terminal
def return_ratio(voltage_run, current_run, node_a, node_b, probe):
    try:
        va = voltage_run[node_a]
        vb = voltage_run[node_b]
        iv = current_run[probe]
    except KeyError as missing:
        raise LoopError(f"vector {missing} is not in the AC results")
    if np.any(vb == 0) or np.any(iv == 0):
        raise LoopError("probe vectors are zero, so the loop is not excited")
    tv = -va / vb
    ti = (1 + iv) / -iv
    return (tv * ti - 1) / (tv + ti + 2)


# find the phase margin at every unity-gain crossing and keep the lowest
def phase_margin(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != gain.size:
        raise LoopError("loop gain needs at least three frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain has values that are not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError("frequencies must be positive and rising")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise LoopError(f"loop gain phase is {phase[0]:.0f} deg at {freq[0]:.3g} Hz, "
                        "so the loop is not negative feedback there")
    if magnitude[0] <= 0:
        raise LoopError(f"loop gain is {magnitude[0]:.1f} dB at {freq[0]:.3g} Hz, "
                        "so there is no unity-gain crossing")
    if magnitude[-1] >= 0:
        raise LoopError(f"loop gain is still {magnitude[-1]:.1f} dB at {freq[-1]:.3g} Hz, "
                        "so the crossing is beyond the sweep")
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    margins = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, 10 ** log_f))
    return min(margins)


def lowest(margins):
    if not margins:
        raise LoopError("no loop was measured")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


# join continuation lines
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckt_span(lines, cell):
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if start is not None:
                raise LoopError(f"cell {cell} is defined twice")
            start = index
        elif keyword == ".ends" and start is not None and index > start:
            end = index
            return start, end
    if start is None:
        raise LoopError(f"cell {cell} is not in the netlist")
    raise LoopError(f"cell {cell} has no .ends")


def _split_instance(line):
    fields = line.split()
    params = [index for index, token in enumerate(fields) if "=" in token]
    last = params[0] if params else len(fields)
    if fields[0][0].lower() == "x":
        return fields[1:last - 1], fields[last - 1]
    return fields[1:last], None


# move one terminal of the devices to a probe node, and add Tian's probes
def break_loop(text, cell, node, terminal, devices=()):
    lines = logical_lines(text)
    start, end = _subckt_span(lines, cell)
    index = TERMINALS.get(terminal, None)
    if index is None:
        try:
            index = int(terminal)
        except ValueError:
            raise LoopError(f"terminal {terminal} is neither d, g, s, b nor a number")
    ports = [port.lower() for port in lines[start].split()[2:] if "=" not in port]
    if node.lower() in ports:
        raise LoopError(f"loop break node {node} is a port of {cell}; break inside the cell")
    wanted = {device.lower() for device in devices}
    found = set()
    for position in range(start + 1, end):
        fields = lines[position].split()
        if not fields or fields[0][0] in "*.":
            continue
        name = fields[0].lower()
        if wanted and name not in wanted:
            continue
        nodes, _ = _split_instance(lines[position])
        if index >= len(nodes):
            if wanted:
                raise LoopError(f"device {fields[0]} in {cell} has no terminal {terminal}")
            continue
        if nodes[index].lower() != node.lower():
            if wanted:
                raise LoopError(f"terminal {terminal} of {fields[0]} in {cell} is on "
                                f"{nodes[index]}, not {node}")
            continue
        fields[1 + index] = PROBE_NODE
        lines[position] = " ".join(fields)
        found.add(name)
    missing = wanted - found
    if missing:
        raise LoopError(f"device {', '.join(sorted(missing))} is not in cell {cell}")
    if not found:
        raise LoopError(f"no device of cell {cell} has terminal {terminal} on {node}")
    lines[start] += " loop_vac=0 loop_iac=0"
    probes = [f"vloopprobe {PROBE_NODE} {node} dc 0 ac {{loop_vac}}",
              f"iloopprobe 0 {node} dc 0 ac {{loop_iac}}"]
    lines[end:end] = probes
    return "\n".join(lines) + "\n", node.lower(), sorted(found)


# pass the probe parameters from the top to the broken cell
def connect_top(text, cell, instance=None):
    lines = logical_lines(text)
    start, end = _subckt_span(lines, "arnbb")
    lines[start] += " loop_vac=0 loop_iac=0"
    users = []
    for position in range(start + 1, end):
        fields = lines[position].split()
        if not fields or fields[0][0].lower() != "x":
            continue
        _, model = _split_instance(lines[position])
        if model and model.lower() == cell.lower():
            users.append(position)
    if instance:
        users = [position for position in users if lines[position].split()[0].lower() == instance.lower()]
    if len(users) != 1:
        raise LoopError(f"cell {cell} is instantiated {len(users)} times in arnbb; name one instance")
    lines[users[0]] += " loop_vac={loop_vac} loop_iac={loop_iac}"
    return "\n".join(lines) + "\n", lines[users[0]].split()[0].lower()


# assemble the top level with its block includes replaced by the given cells
def assemble(top_path, cells_text):
    top_path = Path(top_path)
    defined = {fields[1].lower() for fields in (line.split() for line in logical_lines(cells_text))
               if len(fields) > 1 and fields[0].lower() == ".subckt"}
    kept = []
    for line in top_path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            target = (top_path.parent / fields[1].strip("'\"")).resolve()
            if target.stem.lower() in defined:
                continue
            if not target.is_file():
                raise LoopError(f"{top_path} includes {target}, which does not exist")
            provides = {words[1].lower() for words in (line.split() for line in logical_lines(target.read_text()))
                        if len(words) > 1 and words[0].lower() == ".subckt"}
            if provides and provides <= defined:
                continue
            kept.append(f".include {target}")
            continue
        kept.append(line)
    return cells_text + "\n" + "\n".join(kept) + "\n"


def check_log(log, what):
    for line in log.splitlines():
        if LOG_FAILURES.match(line):
            raise LoopError(f"{what}: ngspice reported: {line.strip()}")


def run_ngspice(deck, workdir, what):
    path = Path(workdir) / deck[0]
    path.write_text(deck[1])
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                                text=True, errors="replace")
    except OSError as error:
        raise LoopError(f"{what}: ngspice did not start ({error})")
    log = result.stdout + result.stderr
    (Path(workdir) / (path.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise LoopError(f"{what}: ngspice exited with {result.returncode}, see {path.stem}.log")
    check_log(log, what)
    if re.search(r"transient op started", log, re.IGNORECASE):
        print(f"{what}: the operating point fell back to a transient one", flush=True)
    return log


def read_nodeset(path):
    pattern = re.compile(r"^\.ic\s+v\((?P<node>[^)]+)\)\s*=\s*(?P<value>\S+)", re.IGNORECASE)
    nodes = {}
    if not Path(path).is_file():
        raise LoopError(f"{path}: the settling run left no node voltages")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match and "#" not in match["node"]:
            nodes[match["node"].lower()] = float(match["value"])
    if not nodes:
        raise LoopError(f"{path}: no node voltages")
    return nodes


# compare the AC operating point with the settled state
# Only the loop node and the nets that set the macro's state are compared. A node
# between two off devices (inside a latch's stack, say) holds whatever charge the
# transient left on it, so it need not agree and says nothing about the state.
STATE_NETS = ("xdut.rdy", "xdut.sok", "xdut.push", "xdut.pull", "up", "dn")


def check_operating_point(settled, op, nodes):
    if not nodes:
        raise LoopError("no node to compare with the settled state")
    worst = (0.0, None)
    for node in nodes:
        key = f"v({node})"
        if node not in settled or key not in op:
            raise LoopError(f"node {node} is not in both the settled state and the operating point")
        error = abs(float(np.real(op[key][0])) - settled[node])
        if error >= worst[0]:
            worst = (error, node)
    if worst[0] > SETTLE_TOL:
        raise LoopError(f"operating point differs from the settled state by "
                        f"{worst[0] * 1e3:.1f} mV at {worst[1]}")
    return worst


def measure(loop, top, header, cells, workdir):
    workdir = Path(workdir)
    cells_text, node_a, broken = break_loop(Path(cells).read_text(), loop.cell, loop.node,
                                            loop.terminal, loop.devices)
    netlist = assemble(top, cells_text)
    netlist, instance = connect_top(netlist, loop.cell, loop.instance)
    netlist_path = workdir / f"loop_{loop.name}_cells.spice"
    netlist_path.write_text(netlist)

    unknown = set(loop.state) - set(BENCH_STATE)
    if unknown:
        raise LoopError(f"loop {loop.name} sets unknown bench state {', '.join(sorted(unknown))}")
    state = {**BENCH_STATE, **loop.state}
    params = " ".join(f"{key}={value}" for key, value in state.items())
    common = {"header": header, "netlist": netlist_path.name, "params": params}

    print(f"loop {loop.name}: settling from a supply ramp", flush=True)
    settle = BENCH.format(supply=f"pwl(0 0 {RAMP} {{vdd}})", vac=0, extra="", control=SETTLE_CONTROL, **common)
    run_ngspice((f"loop_{loop.name}_settle.sp", settle), workdir, f"loop {loop.name} settling run")
    settled = read_nodeset(workdir / "settled.ic")
    nodeset_path = workdir / f"loop_{loop.name}.nodeset"
    nodeset_path.write_text("".join(f".nodeset v({node})={value}\n" for node, value in settled.items()))
    (workdir / "settled.ic").rename(workdir / f"loop_{loop.name}_settled.ic")

    print(f"loop {loop.name}: two AC injections at {instance}.{node_a}, "
          f"terminal {loop.terminal} of {' '.join(broken)}", flush=True)
    for name in ("op_v.raw", "op_i.raw", "ac_v.raw", "ac_i.raw"):
        (workdir / name).unlink(missing_ok=True)
    # Give Newton a long first run from the settled state. A fallback to a transient
    # operating point is caught by the comparison with that state.
    extra = f".include {nodeset_path.name}\n.option itl1=1000"
    ac = BENCH.format(supply="dc {vdd}", vac=1, extra=extra, control=AC_CONTROL, **common)
    run_ngspice((f"loop_{loop.name}_ac.sp", ac), workdir, f"loop {loop.name} AC run")

    prefix = f"xdut.{instance}."
    for name in ("op_v.raw", "op_i.raw"):
        error, node = check_operating_point(settled, read_raw(workdir / name)["vectors"],
                                            (f"{prefix}{node_a}", *STATE_NETS))
        print(f"loop {loop.name}: operating point within {error * 1e3:.2f} mV of the settled state "
              f"(worst at {node})", flush=True)
    voltage_run = read_raw(workdir / "ac_v.raw")["vectors"]
    current_run = read_raw(workdir / "ac_i.raw")["vectors"]
    for name in ("ac_v", "ac_i", "op_v", "op_i"):
        (workdir / f"{name}.raw").rename(workdir / f"loop_{loop.name}_{name}.raw")
    gain = return_ratio(voltage_run, current_run, f"v({prefix}{node_a})", f"v({prefix}{PROBE_NODE})",
                        f"i(v.{prefix}vloopprobe)")
    freq = np.real(voltage_run["frequency"])
    margin, crossing = phase_margin(freq, gain)
    return margin, crossing, 20 * math.log10(abs(gain[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of every loop in the loop table")
    parser.add_argument("--top", default="ip/arnbb.spice", help="top-level netlist")
    parser.add_argument("--only", action="append", help="measure only this loop")
    args = parser.parse_args(argv)
    try:
        names = {loop.name for loop in LOOPS}
        for name in args.only or ():
            if name not in names:
                raise LoopError(f"no loop named {name}")
        try:
            header = os.environ["SIGNOFF_HEADER"]
            cells = os.environ["SIGNOFF_NETLIST"]
            workdir = os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise LoopError(f"{missing} is not set")
        for path in (header, cells, args.top):
            if not Path(path).is_file():
                raise LoopError(f"{path} does not exist")
        header = str(Path(header).resolve())
        top = Path(args.top).resolve()
        margins = {}
        for loop in LOOPS:
            if args.only and loop.name not in args.only:
                continue
            margin, crossing, dc_gain = measure(loop, top, header, cells, workdir)
            print(f"loop {loop.name}: {dc_gain:.1f} dB at low frequency, "
                  f"unity gain at {crossing / 1e6:.3g} MHz", flush=True)
            print(f"{loop.name}_pm_deg = {margin:.2f}", flush=True)
            margins[loop.name] = margin
        name, margin = lowest(margins)
        print(f"lowest margin is loop {name}", flush=True)
        print(f"phase_margin_deg = {margin:.2f}", flush=True)
    except LoopError as error:
        print(f"arnbb.loop: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
