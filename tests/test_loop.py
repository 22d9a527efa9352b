# Loop gain measurement tests
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arnbb import loop
from arnbb.loop import LoopError

CASES = Path(__file__).parent / "cases"


def poles(freq, gain, *corners):
    s = 1j * np.asarray(freq)
    result = gain
    for corner in corners:
        result = result / (1 + s / corner)
    return result


def two_pole(freq, gain, first, second):
    return poles(freq, gain, first, second)


# find the crossing and margin by bisection on the formula
def reference_margin(gain, *corners):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(middle, gain, *corners)) > 1:
            low = middle
        else:
            high = middle
    return 180 - sum(math.degrees(math.atan(low / corner)) for corner in corners), low


def two_pole_margin(gain, first, second):
    return reference_margin(gain, first, second)


FREQ = np.logspace(1, 10, 361)


def test_two_pole_margin():
    print("two-pole loop, 60 dB, poles at 1 kHz and 1 MHz")
    expected, crossing = two_pole_margin(1000, 1e3, 1e6)
    margin, found = loop.phase_margin(FREQ, two_pole(FREQ, 1000, 1e3, 1e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossing, rel=0.02)

    # the test must tell a loop with twice the gain apart
    doubled, _ = two_pole_margin(2000, 1e3, 1e6)
    assert abs(doubled - expected) > 5
    assert loop.phase_margin(FREQ, two_pole(FREQ, 2000, 1e3, 1e6))[0] == pytest.approx(doubled, abs=0.5)


def test_three_poles():
    print("three-pole loop, 60 dB, poles at 1 kHz, 3 MHz and 5 MHz")
    expected, _ = reference_margin(1000, 1e3, 3e6, 5e6)
    margin, _ = loop.phase_margin(FREQ, poles(FREQ, 1000, 1e3, 3e6, 5e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_wrong_sign_fails():
    print("positive feedback at low frequency must fail")
    with pytest.raises(LoopError, match="not negative feedback"):
        loop.phase_margin(FREQ, -two_pole(FREQ, 1000, 1e3, 1e6))


def test_no_crossing_fails():
    print("loops without a unity-gain crossing must fail")
    with pytest.raises(LoopError, match="no unity-gain crossing"):
        loop.phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))
    with pytest.raises(LoopError, match="beyond the sweep"):
        loop.phase_margin(FREQ[:100], two_pole(FREQ[:100], 1e9, 1e3, 1e9))


def test_garbled_gain_fails():
    print("non-finite or mismatched loop gain must fail")
    gain = two_pole(FREQ, 1000, 1e3, 1e6)
    gain[50] = np.nan
    with pytest.raises(LoopError):
        loop.phase_margin(FREQ, gain)
    with pytest.raises(LoopError):
        loop.phase_margin(FREQ[:-1], two_pole(FREQ, 1000, 1e3, 1e6))
    with pytest.raises(LoopError):
        loop.phase_margin(FREQ[::-1], two_pole(FREQ[::-1], 1000, 1e3, 1e6))


# build both runs for node a driven by g times node b
def tian_runs(freq, g, ya, yb):
    v_b = ya / (ya + g + yb)
    voltage_run = {"v(a)": v_b - 1, "v(b)": v_b}
    v = 1 / (ya + yb + g)
    current_run = {"i(v.probe)": -yb * v}
    return voltage_run, current_run


def test_tian_return_ratio():
    print("Tian's formula against a loaded transconductor loop")
    s = 2j * np.pi * FREQ
    g = 1e-3 / (1 + s / 2e4)
    ya = 1e-6 + s * 1e-12
    yb = 2e-6 + s * 3e-13
    voltage_run, current_run = tian_runs(FREQ, g, ya, yb)
    ratio = loop.return_ratio(voltage_run, current_run, "v(a)", "v(b)", "i(v.probe)")
    assert np.allclose(ratio, g / (ya + yb), rtol=1e-9)

    # swapped probe nodes give another answer
    swapped = loop.return_ratio(voltage_run, current_run, "v(b)", "v(a)", "i(v.probe)")
    assert not np.allclose(swapped, g / (ya + yb), rtol=0.1)


def test_tian_missing_vector_fails():
    print("a missing probe vector must fail")
    voltage_run, current_run = tian_runs(FREQ, 1e-3, 1e-6, 1e-6)
    with pytest.raises(LoopError, match="not in the AC results"):
        loop.return_ratio(voltage_run, current_run, "v(a)", "v(c)", "i(v.probe)")
    current_run["i(v.probe)"] = np.zeros(FREQ.size)
    with pytest.raises(LoopError, match="not excited"):
        loop.return_ratio(voltage_run, current_run, "v(a)", "v(b)", "i(v.probe)")


def test_lowest_in_both_orders():
    print("the lowest of unequal margins wins in either order")
    assert loop.lowest({"vtoi": 62.0, "push": 48.5}) == ("push", 48.5)
    assert loop.lowest({"push": 48.5, "vtoi": 62.0}) == ("push", 48.5)
    assert loop.lowest({"vtoi": 47.0, "push": 70.0}) == ("vtoi", 47.0)
    assert loop.lowest({"push": 70.0, "vtoi": 47.0}) == ("vtoi", 47.0)
    with pytest.raises(LoopError):
        loop.lowest({})


def test_read_ascii_raw():
    print("reading a known ascii raw file")
    plot = loop.read_raw(CASES / "loop_ac_raw.txt")
    vectors = plot["vectors"]
    assert plot["plot"] == "AC Analysis"
    assert np.allclose(np.real(vectors["frequency"]), [10, 100, 1000])
    assert vectors["v(a)"][1] == pytest.approx(-0.5 + 0.25j)
    assert vectors["i(v.x1.vloopprobe)"][2] == pytest.approx(7e-4j)


def test_read_binary_raw(tmp_path):
    print("reading a binary raw file written here")
    values = np.array([[1.0, 0.0, 2.0, -1.0], [10.0, 0.0, 0.5, 0.25]])
    header = ("Title: binary\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
              "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nBinary:\n")
    path = tmp_path / "binary.raw"
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())
    vectors = loop.read_raw(path)["vectors"]
    assert vectors["v(out)"][0] == pytest.approx(2 - 1j)
    assert vectors["v(out)"][1] == pytest.approx(0.5 + 0.25j)
    path.write_bytes(header.encode() + values.astype("<f8").tobytes()[:-8])
    with pytest.raises(LoopError, match="truncated"):
        loop.read_raw(path)


def test_bad_raw_files_fail(tmp_path):
    print("missing, garbled, truncated and empty raw files must fail")
    with pytest.raises(LoopError, match="no such raw file"):
        loop.read_raw(tmp_path / "missing.raw")
    with pytest.raises(LoopError, match="garbled"):
        loop.read_raw(CASES / "loop_garbled_raw.txt")
    with pytest.raises(LoopError, match="truncated"):
        loop.read_raw(CASES / "loop_truncated_raw.txt")
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(LoopError):
        loop.read_raw(empty)


def test_break_at_gate_node():
    print("every gate on the node moves to the probe")
    text = (CASES / "loop_cell.spice").read_text()
    broken, node, devices = loop.break_loop(text, "amp", "gate", "g")
    assert node == "gate"
    assert devices == ["xdiode", "xm1", "xtail"]
    lines = broken.splitlines()
    assert "xm1 out loopbrk VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1" in lines
    assert "xdiode gate loopbrk VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1" in lines
    assert "vloopprobe loopbrk gate dc 0 ac {loop_vac}" in lines
    assert "iloopprobe 0 gate dc 0 ac {loop_iac}" in lines
    assert lines.index("iloopprobe 0 gate dc 0 ac {loop_iac}") < lines.index(".ends amp")

    # the other cell is left alone
    assert "xm1 a gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1" in lines


def test_break_named_devices():
    print("only the named devices move")
    text = (CASES / "loop_cell.spice").read_text()
    broken, _, devices = loop.break_loop(text, "amp", "gate", "g", ("xm1",))
    assert devices == ["xm1"]
    assert "xtail tail gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1" in broken.splitlines()


def test_break_errors():
    print("missing cells, devices and nodes must fail")
    text = (CASES / "loop_cell.spice").read_text()
    with pytest.raises(LoopError, match="not in the netlist"):
        loop.break_loop(text, "nokit_cell", "gate", "g")
    with pytest.raises(LoopError, match="not in cell"):
        loop.break_loop(text, "amp", "gate", "g", ("xm9",))
    with pytest.raises(LoopError, match="not gate"):
        loop.break_loop(text, "amp", "gate", "g", ("xm2",))
    with pytest.raises(LoopError, match="no device"):
        loop.break_loop(text, "amp", "nowhere", "g")
    with pytest.raises(LoopError, match="port"):
        loop.break_loop(text, "amp", "INP", "g")
    with pytest.raises(LoopError, match="terminal"):
        loop.break_loop(text, "amp", "gate", "x")


def test_top_instance_must_be_unique():
    print("a cell used twice needs a named instance")
    top = (".subckt arnbb VDD VSS\nxa VDD VSS n1 n2 amp\nxb VDD VSS n2 n3 amp\n.ends arnbb\n")
    with pytest.raises(LoopError, match="2 times"):
        loop.connect_top(top, "amp")
    text, instance = loop.connect_top(top, "amp", "xb")
    assert instance == "xb"
    assert "xb VDD VSS n2 n3 amp loop_vac={loop_vac} loop_iac={loop_iac}" in text.splitlines()
    assert "xa VDD VSS n1 n2 amp" in text.splitlines()


def test_missing_environment_fails(monkeypatch, capsys):
    print("without the sign-off environment no figure is printed")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 1
    captured = capsys.readouterr()
    assert "phase_margin_deg" not in captured.out
    assert "SIGNOFF_HEADER" in captured.err


def test_unknown_loop_fails(capsys):
    print("an unknown loop name must fail")
    assert loop.main(["--only", "nokit_loop"]) == 1
    assert "no loop named" in capsys.readouterr().err


def test_ngspice_ideal_loop(tmp_path):
    print("Tian's probes in ngspice on a loop with a known gain")
    shutil.copy(CASES / "loop_ideal.sp", tmp_path / "loop_ideal.sp")
    log = subprocess.run(["ngspice", "-b", "loop_ideal.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert log.returncode == 0, log.stdout + log.stderr
    voltage_run = loop.read_raw(tmp_path / "ac_v.raw")["vectors"]
    current_run = loop.read_raw(tmp_path / "ac_i.raw")["vectors"]
    ratio = loop.return_ratio(voltage_run, current_run, "v(a)", "v(x1.inpb)", "i(v.x1.vloopprobe)")
    freq = np.real(voltage_run["frequency"])
    expected = two_pole(freq, 100 * 10 / 11, 1e3, 1e5)
    assert np.allclose(ratio, expected, rtol=0.01)
    margin, _ = loop.phase_margin(freq, ratio)
    assert margin == pytest.approx(two_pole_margin(100 * 10 / 11, 1e3, 1e5)[0], abs=1)


def test_operating_point_check_names_the_worst_node():
    settled = {"xdut.xbias.pg": 1.0, "up": 0.0, "dn": 0.0}
    op = {"v(xdut.xbias.pg)": np.array([1.002]), "v(up)": np.array([0.0]), "v(dn)": np.array([0.005])}
    error, node = loop.check_operating_point(settled, op, ("xdut.xbias.pg", "up", "dn"))
    assert node == "dn" and error == pytest.approx(0.005)
    op["v(up)"] = np.array([1.8])
    with pytest.raises(loop.LoopError, match="at up"):
        loop.check_operating_point(settled, op, ("xdut.xbias.pg", "up", "dn"))


def test_operating_point_check_fails_on_a_missing_node():
    settled = {"up": 0.0}
    with pytest.raises(loop.LoopError):
        loop.check_operating_point(settled, {"v(up)": np.array([0.0])}, ("up", "dn"))
    with pytest.raises(loop.LoopError):
        loop.check_operating_point(settled, {}, ())
