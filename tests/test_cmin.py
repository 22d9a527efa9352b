"""Minimum output capacitance tests"""

import csv

import numpy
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
    one = cmin.step(inputs, 1, 10.0, {"push": 0.5, "pull": 0.2})
    assert one.side == "push"
    # 0.5 nC / 10 mA = 50 ns, 14 mA x 50 ns = 0.7 nC over 136 mV
    assert one.delay_ns == pytest.approx(50.0)
    assert one.charge_nc == pytest.approx(0.7)
    assert one.next_nf == pytest.approx(700 / 136)
    other = cmin.step(inputs, 1, 10.0, {"push": 0.2, "pull": 0.5})
    assert other.side == "pull"
    assert other.delay_ns == pytest.approx(62.5)
    assert other.charge_nc == pytest.approx(13.0 * 62.5 / 1000)


def test_known_fixed_point():
    inputs = cmin.Inputs({"push": 13.6, "pull": 13.6}, {"push": 8.7, "pull": 8.7}, 146.0,
                         {setting: {"push": 90.0 - 10 * setting, "pull": 90.0 - 10 * setting} for setting in cmin.SETTINGS})
    runs = []

    # 0.4 nC at 4.7 nF, growing as the square root of C
    def charge_at(setting, capacitance):
        runs.append(capacitance)
        return {side: 0.4 * (capacitance / 4.7) ** 0.5 for side in cmin.SIDES}

    taken, converged = cmin.solve(inputs, 1, charge_at, 4.7)
    # C = (13.6 / 8.7) x 0.4 nC x sqrt(C / 4.7) / 136 mV, so sqrt(C) = 13.6 x 0.4 / (8.7 x 0.136 x sqrt(4.7))
    exact = (13.6 * 0.4 / (8.7 * 0.136 * 4.7 ** 0.5)) ** 2
    assert converged
    assert taken[-1].next_nf == pytest.approx(exact, rel=0.02)
    assert 2 <= len(runs) <= cmin.STEPS


def test_runaway_stops_after_the_bound():
    inputs = cmin.Inputs({"push": 13.6, "pull": 13.6}, {"push": 8.7, "pull": 8.7}, 146.0,
                         {setting: {"push": 90.0, "pull": 90.0} for setting in cmin.SETTINGS})
    runs = []

    def charge_at(setting, capacitance):
        runs.append(capacitance)
        return {side: 0.2 * capacitance for side in cmin.SIDES}

    taken, converged = cmin.solve(inputs, 0, charge_at, 4.7)
    assert not converged
    assert len(runs) == cmin.STEPS


def buck_run(release_push=0.09, release_pull=0.09, push_ma=10.0, pull_ma=8.0, lag=40e-9, swap=False):
    """A step up and a step down with known source pulses, at 1 ns a point.

    The error falls linearly through the push release point at 2 us and the flag falls lag later,
    so the charge after the release point is the current times (lag + OPENING_S)."""
    time = numpy.arange(0, 6e-6, 1e-9)
    command = numpy.where(time < 1e-6, 0.4, 1.4)
    command = numpy.where(time >= 3.5e-6, 0.4, command)
    error = numpy.zeros_like(time)
    up = numpy.zeros_like(time)
    down = numpy.zeros_like(time)
    source = numpy.zeros_like(time)

    # push: fires at 1.05 us, error from +0.3 V falling to zero by 2.2 us, crossing 0.09 V at 2 us
    ramp = (time >= 1.0e-6) & (time < 2.2e-6)
    error[ramp] = 0.09 + (2.0e-6 - time[ramp]) * 0.25e6
    push_on = (time >= 1.05e-6) & (time < 2.0e-6 + lag)
    up[push_on] = 1.8
    source[push_on] = push_ma / 1000

    # pull: fires at 3.55 us, crossing -0.09 V at 4.5 us
    ramp = (time >= 3.5e-6) & (time < 4.7e-6)
    error[ramp] = -(0.09 + (4.5e-6 - time[ramp]) * 0.25e6)
    pull_on = (time >= 3.55e-6) & (time < 4.5e-6 + lag)
    down[pull_on] = 1.8
    source[pull_on] = -pull_ma / 1000
    if swap:
        up, down = down, up
    return {"time": time, "v(up)": up, "v(dn)": down, "v(vcmd)": command, "v(vsns)": command - error,
            "v(vdd)": numpy.full_like(time, 1.8), "v(iout)": 0.5 + source * cmin.TRACE_OHM, "v(vout)": numpy.full_like(time, 0.5)}


def test_released_charge_known_answer():
    charges = cmin.released_charge(buck_run(), {"push": 90.0, "pull": 90.0})
    # the current stops with the flag, so 40 ns after the crossing at 10 and 8 mA
    assert charges["push"] == pytest.approx(10.0 * 40e-9 * 1e6, rel=0.05)
    assert charges["pull"] == pytest.approx(8.0 * 40e-9 * 1e6, rel=0.05)


def test_released_charge_follows_the_release_point():
    # a release point 25 mV lower is crossed 100 ns later, with the flag still at the same time
    charges = cmin.released_charge(buck_run(lag=140e-9), {"push": 65.0, "pull": 65.0})
    assert charges["push"] == pytest.approx(10.0 * 40e-9 * 1e6, rel=0.05)
    assert charges["pull"] == pytest.approx(8.0 * 40e-9 * 1e6, rel=0.05)


def test_released_charge_takes_each_side_its_own_release_point():
    # the flags fall 140 ns after the 90 mV crossings, 40 ns after the 65 mV ones
    charges = cmin.released_charge(buck_run(lag=140e-9), {"push": 65.0, "pull": 90.0})
    assert charges["push"] == pytest.approx(10.0 * 40e-9 * 1e6, rel=0.05)
    assert charges["pull"] == pytest.approx(8.0 * 140e-9 * 1e6, rel=0.05)
    charges = cmin.released_charge(buck_run(lag=140e-9), {"push": 90.0, "pull": 65.0})
    assert charges["push"] == pytest.approx(10.0 * 140e-9 * 1e6, rel=0.05)
    assert charges["pull"] == pytest.approx(8.0 * 40e-9 * 1e6, rel=0.05)


def test_released_charge_fails_on_swapped_flags():
    with pytest.raises(cmin.BadInput):
        cmin.released_charge(buck_run(swap=True), {"push": 90.0, "pull": 90.0})


def test_released_charge_fails_without_the_current(tmp_path):
    path = tmp_path / "system.dat"
    path.write_text("time v(up) v(dn) v(vcmd) v(vsns) v(vdd)\n0 0 0 0.4 0.4 1.8\n1e-9 0 0 0.4 0.4 1.8\n")
    with pytest.raises(cmin.BadWaveform):
        cmin.read_table(path, cmin.COLUMNS)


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
