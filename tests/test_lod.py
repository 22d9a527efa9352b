"""Diffusion-length check tests"""

import pytest

from arnbb import lod

OUTPUT = """\
signoff sim: 2 points
shift tt level=0.5: threshold_push_mv=98.12, threshold_pull_mv=101.5
shift tt level=1.3: threshold_push_mv=97.5, threshold_pull_mv=1.02e2
shift tt level=0.5 mismatch: threshold_push_mv=96.5..108.7(sigma 2.51), threshold_pull_mv=98.8..109.8(sigma 2.16)
row threshold_push, met on the schematic: 113.2 mV (at least 70, at most 130) at tt level=1.3
"""


def test_strip_keeps_everything_else():
    line = "xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58 sa=1.58 sb=1.58\n"
    assert lod.strip_stress(line) == "xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=0.58 ps=0.58\n"


def test_strip_leaves_lookalikes():
    line = "xsa1 sa sb s b sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 sa = 0.29 SB=4.14 $ usa=2\n"
    assert lod.strip_stress(line) == "xsa1 sa sb s b sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 $ usa=2\n"


def test_strip_leaves_comments():
    text = "* each unit has sa = sb = 1.58), as drawn\nxm1 d g s b sky130_fd_pr__pfet_01v8 w=4 sa=1.58 $ sb=1.58 as drawn\n"
    assert lod.strip_stress(text) == "* each unit has sa = sb = 1.58), as drawn\nxm1 d g s b sky130_fd_pr__pfet_01v8 w=4 $ sb=1.58 as drawn\n"


def test_strip_refuses_garbled_length():
    with pytest.raises(lod.LodError):
        lod.strip_stress("xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 sa=1.58 sb=\n")


def test_parse_reads_nominal_points():
    found = lod.parse_figures(OUTPUT, "shift", ("threshold_push_mv", "threshold_pull_mv"))
    assert found == {
        ("tt", "level=0.5"): {"threshold_push_mv": 98.12, "threshold_pull_mv": 101.5},
        ("tt", "level=1.3"): {"threshold_push_mv": 97.5, "threshold_pull_mv": 102.0},
    }


def test_parse_drops_ignored_parameters():
    output = "shift ss_cold level=0.5 master_sa=1.58: threshold_push_mv=99.1, threshold_pull_mv=99.2\n"
    found = lod.parse_figures(output, "shift", ("threshold_push_mv",), ignore=("master_sa",))
    assert found == {("ss_cold", "level=0.5"): {"threshold_push_mv": 99.1}}


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(lod.LodError):
        lod.parse_figures(OUTPUT, "shift", ("threshold_push_mv", "release_push_mv"))


def test_parse_fails_on_a_garbled_figure():
    with pytest.raises(lod.LodError):
        lod.parse_figures("shift tt level=0.5: threshold_push_mv=nan, threshold_pull_mv=1\n", "shift", ("threshold_push_mv",))


def test_parse_fails_without_the_bench():
    with pytest.raises(lod.LodError):
        lod.parse_figures(OUTPUT, "delay", ("delay_ns",))
    with pytest.raises(lod.LodError):
        lod.parse_figures("", "shift", ("threshold_push_mv",))


def test_move_is_drawn_minus_plain_and_worst_in_both_orders():
    drawn = {("tt", "level=0.5"): {"threshold_push_mv": 100.0}, ("ff_hot", "level=0.5"): {"threshold_push_mv": 97.0}}
    plain = {("tt", "level=0.5"): {"threshold_push_mv": 99.5}, ("ff_hot", "level=0.5"): {"threshold_push_mv": 100.0}}
    rows = lod.moves(drawn, plain)
    assert {row[0]: row[5] for row in rows} == {"tt": pytest.approx(0.5), "ff_hot": pytest.approx(-3.0)}
    assert lod.worst_move(rows, "_mv")[0] == "ff_hot"
    assert lod.worst_move(list(reversed(rows)), "_mv")[0] == "ff_hot"
    swapped = lod.moves(plain, drawn)
    assert lod.worst_move(swapped, "_mv")[5] == pytest.approx(3.0)


def test_worst_move_keeps_to_its_prefix():
    rows = [("tt", "level=0.5", "threshold_push_mv", 100.0, 99.9, 0.1),
            ("tt", "level=0.5", "step_push_mv", 10.0, 7.0, 3.0),
            ("tt", "level=0.5", "half_step_push_mv", 5.0, 5.5, -0.5)]
    assert lod.worst_move(rows, "_mv", "threshold_")[2] == "threshold_push_mv"
    assert lod.worst_move(rows, "_mv", "step_")[2] == "step_push_mv"
    assert lod.worst_move(list(reversed(rows)), "_mv", "half_step_")[5] == pytest.approx(-0.5)
    assert lod.worst_move(rows, "_mv")[2] == "step_push_mv"
    with pytest.raises(lod.LodError):
        lod.worst_move(rows, "_mv", "release_")


def test_move_fails_on_different_points():
    with pytest.raises(lod.LodError):
        lod.moves({("tt", "level=0.5"): {"x_mv": 1.0}}, {("ss_cold", "level=0.5"): {"x_mv": 1.0}})


def test_copy_strips_the_circuits(tmp_path):
    root = tmp_path / "root"
    (root / "ip").mkdir(parents=True)
    (root / "build").mkdir()
    (root / "ip" / "cell.spice").write_text("xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1 sa=1.58 sb=1.58\n")
    (root / "build" / "big.dat").write_text("0\n")
    copy = lod.copy_project(root, tmp_path / "copy")
    assert (copy / "ip" / "cell.spice").read_text() == "xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=1\n"
    assert not (copy / "build").exists()
    assert "sa=" in (root / "ip" / "cell.spice").read_text()


def test_copy_fails_without_circuits(tmp_path):
    (tmp_path / "root").mkdir()
    with pytest.raises(lod.LodError):
        lod.copy_project(tmp_path / "root", tmp_path / "copy")
