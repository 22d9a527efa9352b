"""Minimum output capacitance tests"""

import csv

import pytest

from arnbb import cmin


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "configured"] for row, where, value in rows)
    return folder


def sweeps(tmp_path, push_surge=(12.0, 14.0), pull_surge=(13.0, 11.0), release_push=(70.0, 69.0), release_pull=(80.0, 78.0),
           trip_push=(90.0, 88.0), trip_pull=(77.0, 79.0), setting_format="{}.0"):
    """The three input folders, each two-valued entry as both orders of the worst pick."""
    three = ", 3sigma of 30 samples"
    drive = write_values(tmp_path / "drive", [
        ("source_first_100ns_mismatch", f"ff_hot vload=0.5{three}", 9.0),
        ("source_first_100ns_mismatch", f"ff_hot vload=0.5{three}", push_surge[0]),
        ("source_first_100ns_mismatch", f"ff_hot vload=1.3{three}", push_surge[1]),
        ("sink_first_100ns_mismatch", f"ff_hot vload=0.5{three}", pull_surge[0]),
        ("sink_first_100ns_mismatch", f"ff_hot vload=1.3{three}", pull_surge[1]),
        ("source_first_100ns", "tt vload=0.5", 9.5),
        ("source_first_100ns", "ss_cold vload=0.5", 10.0),
        ("source_first_100ns", "ss_cold vload=1.3", 10.5),
        ("sink_first_100ns", "ss_cold vload=0.5", 9.0),
        ("sink_first_100ns", "ss_cold vload=1.3", 8.0),
        ("sink_first_100ns", "ff_hot vload=1.3", 7.0),
    ])
    room = write_values(tmp_path / "room", [
        *[("release_push_setting0_mismatch", f"{corner} hys=0.0 level=1.3{three}", value) for corner, value in zip(("ss_cold", "ff_hot"), release_push)],
        *[("release_pull_setting0_mismatch", f"{corner} hys=0.0 level=1.3{three}", value) for corner, value in zip(("ss_cold", "ff_hot"), release_pull)],
        *[("trip_push_setting0_mismatch", f"{corner} hys=0.0 level=1.3{three}", value) for corner, value in zip(("ss_cold", "ff_hot"), trip_push)],
        *[("trip_pull_setting0_mismatch", f"{corner} hys=0.0 level=1.3{three}", value) for corner, value in zip(("ss_cold", "ff_hot"), trip_pull)],
    ])
    release = write_values(tmp_path / "release", [
        (f"release_{side}", f"ss_cold hys={setting_format.format(setting)} level={level}", 90.0 - 10 * setting - (level == 1.3) + (side == "pull"))
        for side in cmin.SIDES for setting in cmin.SETTINGS for level in (0.5, 1.3)
    ])
    return drive, room, release


def test_inputs_take_the_worst_of_each(tmp_path):
    inputs = cmin.read_inputs(*sweeps(tmp_path), "ss_cold")
    assert inputs.current_ma == {"push": 14.0, "pull": 13.0}
    assert inputs.nominal_ma == {"push": 10.0, "pull": 8.0}
    # push release 69 + pull trip 77 = 146 against pull release 78 + push trip 88
    assert inputs.room_mv == pytest.approx(146.0)
    assert inputs.release_mv[1] == {"push": 80.0, "pull": 81.0}
    assert inputs.release_mv[3] == {"push": 60.0, "pull": 61.0}


def test_settings_from_a_row_list_read_alike(tmp_path):
    inputs = cmin.read_inputs(*sweeps(tmp_path, setting_format="{}"), "ss_cold")
    assert inputs.release_mv[2] == {"push": 70.0, "pull": 71.0}


def test_worst_pick_in_the_other_order(tmp_path):
    inputs = cmin.read_inputs(*sweeps(tmp_path, push_surge=(14.0, 12.0), pull_surge=(11.0, 13.0), release_push=(69.0, 70.0),
                                      release_pull=(66.0, 80.0), trip_pull=(79.0, 77.0)), "ss_cold")
    assert inputs.current_ma == {"push": 14.0, "pull": 13.0}
    # pull release 66 + push trip 88 = 154 against push release 69 + pull trip 77 = 146
    assert inputs.room_mv == pytest.approx(146.0)
    inputs = cmin.read_inputs(*sweeps(tmp_path / "again", release_pull=(55.0, 80.0)), "ss_cold")
    assert inputs.room_mv == pytest.approx(143.0)


def test_wider_side_sets_the_step_in_both_orders(tmp_path):
    inputs = cmin.Inputs({"push": 14.0, "pull": 13.0}, {"push": 10.0, "pull": 8.0}, 146.0,
                         {setting: {"push": 90.0 - 10 * setting, "pull": 90.0 - 10 * setting} for setting in cmin.SETTINGS})
    one = cmin.step(inputs, 1, 10.0, {"push": 70.0, "pull": 30.0})
    assert one.side == "push"
    # (80 + 70) mV x 10 nF / 10 mA = 150 ns, 14 mA x 150 ns / 136 mV
    assert one.delay_ns == pytest.approx(150.0)
    assert one.charge_nc == pytest.approx(2.1)
    assert one.next_nf == pytest.approx(2100 / 136)
    assert one.excursion_mv == pytest.approx(150.0)
    assert one.bound_mv == pytest.approx(136 * 10 / 14)
    other = cmin.step(inputs, 1, 10.0, {"push": 30.0, "pull": 70.0})
    assert other.side == "pull"
    assert other.delay_ns == pytest.approx(187.5)


def test_known_fixed_point():
    inputs = cmin.Inputs({"push": 13.6, "pull": 13.6}, {"push": 8.7, "pull": 8.7}, 146.0,
                         {setting: {"push": 90.0 - 10 * setting, "pull": 90.0 - 10 * setting} for setting in cmin.SETTINGS})
    runs = []

    # excursion 160 mV at 4.7 nF, falling as C to the power -0.8
    def swing_at(setting, capacitance):
        runs.append(capacitance)
        excursion = 160.0 * (capacitance / 4.7) ** -0.8
        return {side: excursion - inputs.release_mv[setting][side] for side in cmin.SIDES}

    taken, converged = cmin.solve(inputs, 1, swing_at, 4.7)
    # I x excursion / I_nominal = W - S  at the fixed point
    exact = 4.7 * (160.0 * 13.6 / 8.7 / 136.0) ** (1 / 0.8)
    assert converged
    assert taken[-1].next_nf == pytest.approx(exact, rel=0.01)
    assert 2 <= len(runs) <= cmin.STEPS
    assert taken[-1].delay_ns * 8.7 == pytest.approx(160.0 * (taken[-1].capacitance_nf / 4.7) ** -0.8 * taken[-1].capacitance_nf)


def test_runaway_stops_after_the_bound():
    inputs = cmin.Inputs({"push": 13.6, "pull": 13.6}, {"push": 8.7, "pull": 8.7}, 146.0,
                         {setting: {"push": 90.0, "pull": 90.0} for setting in cmin.SETTINGS})
    runs = []

    def swing_at(setting, capacitance):
        runs.append(capacitance)
        return {"push": 70.0, "pull": 70.0}

    taken, converged = cmin.solve(inputs, 0, swing_at, 4.7)
    assert not converged
    assert len(runs) == cmin.STEPS
    assert taken[-1].next_nf > 4.7 * 1.5 ** 5


def test_missing_table_fails(tmp_path):
    drive, room, release = sweeps(tmp_path)
    with pytest.raises(cmin.BadInput):
        cmin.read_inputs(drive, room, tmp_path / "absent", "ss_cold")


def test_missing_row_fails(tmp_path):
    drive, room, release = sweeps(tmp_path)
    (release / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nrelease_push,ss_cold hys=0.0 level=0.5,90,mV,configured\n")
    with pytest.raises(cmin.BadInput):
        cmin.read_inputs(drive, room, release, "ss_cold")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(cmin.BadInput):
        cmin.read_inputs(*sweeps(tmp_path), "ff_hot")


def test_garbled_value_fails(tmp_path):
    drive, room, release = sweeps(tmp_path)
    path = drive / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",14.0,", ",fourteen,"))
    with pytest.raises(cmin.BadInput):
        cmin.read_inputs(drive, room, release, "ss_cold")


def test_garbled_header_fails(tmp_path):
    drive, room, release = sweeps(tmp_path)
    (room / "spec" / "values.csv").write_text("name;value\nrelease_push_setting0_mismatch;70\n")
    with pytest.raises(cmin.BadInput):
        cmin.read_inputs(drive, room, release, "ss_cold")


def test_command_line_fails_without_inputs(tmp_path, capsys):
    assert cmin.main(["--drive", str(tmp_path), "--room", str(tmp_path), "--release", str(tmp_path)]) == 1
    assert "cmin_setting" not in capsys.readouterr().out


def test_unknown_setting_fails(tmp_path, capsys):
    drive, room, release = sweeps(tmp_path)
    assert cmin.main(["--drive", str(drive), "--room", str(room), "--release", str(release), "--settings", "1,4"]) == 1
    assert "cmin_setting" not in capsys.readouterr().out
