"""Datasheet plot tests"""

import struct

import numpy
import pytest

from arnbb import plots

VDD = 1.62


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},ns,schematic\n" for row, where, value in lines)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def delay_run(folder, corner="ss_cold", level=0.9, skip=()):
    """Push delay 100 ns over overdrive in mV, pull 10 ns more, written out of order."""
    lines = []
    for overdrive in reversed(plots.OVERDRIVES_V):
        if overdrive in skip:
            continue
        where = f'"{corner} level={level} overdrive={overdrive}"'
        lines.append(("detection_delay_push", where, 0.1 / overdrive))
        lines.append(("detection_delay_pull", where, 0.1 / overdrive + 10))
    lines.append(("detection_delay_push", f'"{corner} level={level}, 3sigma of 30 samples"', 999))
    return write_values(folder, lines)


def drive_run(folder, corner="tt"):
    lines = []
    for load in plots.LOADS_V:
        lines.append(("source_current", f"{corner} vload={load}", 10 - load))
        lines.append(("sink_current", f"{corner} vload={load}", 9 + load))
    return write_values(folder, lines)


def trip_run(folder, samples=3, skip_row=None, broken_log=None):
    """Push trips at 100, 101, 102 mV plus the level, pull trips 5 mV below those."""
    lines = []
    for level in plots.TRIP_LEVELS_V:
        for row in plots.TRIP_ROWS:
            if row != skip_row:
                lines += [(row, f'"tt level={level}, 3sigma of {samples} samples"', value) for value in (90, 110)]
        for sample in range(1, samples + 1):
            run = folder / "spec" / "trip" / f"tt_level_{level}_sample_{sample}"
            run.mkdir(parents=True)
            push = 100 + sample - 1 + level
            text = f"Circuit: * run at tt\ntrip_push_mv = {push:.10e}\ntrip_pull_mv = {push - 5:.10e}\n"
            if (level, sample) == broken_log:
                text = text.replace("trip_pull_mv", "trip_pull")
            (run / "run.log").write_text(text)
        # a nominal run beside the samples, as signoff sim leaves for the stretch rows
        nominal = folder / "spec" / "trip" / f"tt_level_{level}"
        nominal.mkdir(parents=True)
        (nominal / "run.log").write_text("trip_push_mv = 1.0e+03\ntrip_pull_mv = 1.0e+03\n")
    return write_values(folder, lines)


def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def wake_columns():
    """EN rises from 1.000 to 1.002 us, UP crosses half the supply at 1.500 us, error +150 mV."""
    time = numpy.linspace(0, 2.4e-6, 2401)
    return {
        "time": time,
        "v(en)": numpy.clip((time - 1e-6) / 2e-9, 0, 1) * VDD,
        "v(up)": numpy.clip((time - 1.49e-6) / 20e-9, 0, 1) * VDD,
        "v(dn)": numpy.zeros_like(time),
        "v(vcmd)": numpy.full_like(time, 1.05),
        "v(vsns)": numpy.full_like(time, 0.9),
    }


def envelope_folder(folder, command_shift=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    time = numpy.linspace(0, 47e-6, 4701)
    command = 0.5 + 0.8 * (time > 2e-6) - 0.8 * (time > 17e-6) + 0.4 * (time > 32e-6)
    for name, lag, shift in (("with", 0.2e-6, 0.0), ("without", 3e-6, command_shift)):
        output = numpy.interp(time - lag, time, command)
        write_table(folder / f"envelope_{name}.dat", {
            "time": time, "v(up)": numpy.zeros_like(time), "v(dn)": numpy.zeros_like(time),
            "v(vcmd)": command + shift, "v(vsns)": output, "v(vdd)": numpy.full_like(time, 1.8)})
    return folder


def test_delay_sweep_in_overdrive_order(tmp_path):
    corner, delays = plots.corner_sweep(delay_run(tmp_path), plots.DELAY_ROWS, "overdrive", plots.OVERDRIVES_V, {"level": 0.9})
    assert corner == "ss_cold"
    assert delays["push"] == pytest.approx([5.0, 2.857143, 2.0, 1.333333, 1.0], rel=1e-5)
    assert delays["pull"] == pytest.approx(delays["push"] + 10)


def test_drive_sweep_keeps_source_and_sink_apart(tmp_path):
    corner, currents = plots.corner_sweep(drive_run(tmp_path), plots.DRIVE_ROWS, "vload", plots.LOADS_V)
    assert corner == "tt"
    assert currents["source"] == pytest.approx([9.5, 9.3, 9.1, 8.9, 8.7])
    assert currents["sink"] == pytest.approx([9.5, 9.7, 9.9, 10.1, 10.3])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.corner_sweep(tmp_path, plots.DELAY_ROWS, "overdrive", plots.OVERDRIVES_V)


def test_missing_point_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="0 values at overdrive=0.035"):
        plots.corner_sweep(delay_run(tmp_path, skip=(0.035,)), plots.DELAY_ROWS, "overdrive", plots.OVERDRIVES_V)


def test_values_at_another_level_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="0 values at level=0.9"):
        plots.corner_sweep(delay_run(tmp_path, level=0.5), plots.DELAY_ROWS, "overdrive", plots.OVERDRIVES_V, {"level": 0.9})


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, [("source_current", "tt vload=0.5", "abc")])
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_values(tmp_path)


def test_two_corners_in_one_folder_fail(tmp_path):
    write_values(tmp_path, [("source_current", "tt vload=0.5", 10), ("source_current", "ff_hot vload=0.5", 11)])
    with pytest.raises(plots.PlotError, match="2 corners"):
        plots.corner_sweep(tmp_path, {"source": "source_current"}, "vload", (0.5,))


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_push = 4.7e-06\ndelay_push_ns = 3.4996000000e+01\ndelay_pull_ns = 3.5015000000e+01\n")
    assert plots.read_figures(log, ["delay_push_ns", "delay_pull_ns"]) == {"delay_push_ns": 34.996, "delay_pull_ns": 35.015}


@pytest.mark.parametrize("text, message", [
    ("delay_push_ns = 1.0\n", "printed 0 times"),
    ("delay_push_ns = 1.0\ndelay_pull_ns = nan\n", "not a finite number"),
    ("delay_push_ns = 1.0\ndelay_pull_ns = 2.0\ndelay_pull_ns = 3.0\n", "printed 2 times"),
])
def test_missing_or_bad_figure_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_figures(log, ["delay_push_ns", "delay_pull_ns"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such run log"):
        plots.read_figures(tmp_path / "run.log", ["delay_push_ns"])


def test_trip_samples_by_level_and_side(tmp_path):
    corner, found = plots.trip_samples(trip_run(tmp_path), samples=3)
    assert corner == "tt"
    assert sorted(found) == [0.5, 1.3]
    assert sorted(found[0.5]["push"]) == pytest.approx([100.5, 101.5, 102.5])
    assert sorted(found[1.3]["pull"]) == pytest.approx([96.3, 97.3, 98.3])


def test_trip_without_signoff_statistic_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no trip_point_pull statistic"):
        plots.trip_samples(trip_run(tmp_path, skip_row="trip_point_pull"), samples=3)


def test_trip_sample_without_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="trip_pull_mv was printed 0 times"):
        plots.trip_samples(trip_run(tmp_path, broken_log=(1.3, 2)), samples=3)


def test_trip_sample_count_must_match(tmp_path):
    with pytest.raises(plots.PlotError, match="3 sample runs at level 0.5 V, not 4"):
        plots.trip_samples(trip_run(tmp_path), samples=4)


def test_wake_time_from_en_to_up(tmp_path):
    table = plots.read_waveform(write_table(tmp_path / "wake.dat", wake_columns()), plots.WAKE_COLUMNS)
    assert plots.wake_time(table) == pytest.approx(0.499e-6, abs=1e-9)


def test_wake_time_needs_up_to_rise(tmp_path):
    columns = wake_columns()
    columns["v(up)"], columns["v(dn)"] = columns["v(dn)"], columns["v(up)"]
    table = plots.read_waveform(write_table(tmp_path / "wake.dat", columns), plots.WAKE_COLUMNS)
    with pytest.raises(plots.PlotError, match="never rises"):
        plots.wake_time(table)


def test_waveform_without_a_column_fails(tmp_path):
    columns = wake_columns()
    del columns["v(en)"]
    with pytest.raises(plots.PlotError, match=r"no column v\(en\)"):
        plots.read_waveform(write_table(tmp_path / "wake.dat", columns), plots.WAKE_COLUMNS)


def test_garbled_waveform_fails(tmp_path):
    garbled = tmp_path / "wake.dat"
    garbled.write_text(" time v(en)\n 0.0 0.0\n 1.0e-9 abc\n 2.0e-9 1.62\n")
    with pytest.raises(plots.PlotError, match="unreadable sample"):
        plots.read_waveform(garbled, ("time", "v(en)"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such waveform file"):
        plots.read_waveform(tmp_path / "wake.dat", plots.WAKE_COLUMNS)


def test_envelope_records_with_and_without(tmp_path):
    records = plots.envelope_records(envelope_folder(tmp_path))
    assert records["with"]["v(vcmd)"].max() == pytest.approx(1.3)
    lagging = records["without"]["time"][numpy.argmax(records["without"]["v(vsns)"] > 0.9)]
    assert lagging == pytest.approx(5e-6, abs=0.02e-6)


def test_envelope_without_record_fails(tmp_path):
    (envelope_folder(tmp_path) / "envelope_without.dat").unlink()
    with pytest.raises(plots.PlotError, match="envelope_without.dat: no such waveform file"):
        plots.envelope_records(tmp_path)


def test_envelope_records_with_different_commands_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="different commands"):
        plots.envelope_records(envelope_folder(tmp_path, command_shift=0.05))


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_every_plot_draws(tmp_path):
    corners = ("tt", "ss_cold", "ff_hot")
    (tmp_path / "ss_cold").mkdir()
    drawings = {
        "delay": (plots.delay_plot, [delay_run(tmp_path / f"delay_{corner}", corner) for corner in corners]),
        "drive": (plots.drive_plot, [drive_run(tmp_path / f"drive_{corner}", corner) for corner in corners]),
        "wake": (plots.wake_plot, write_table(tmp_path / "ss_cold" / "wake.dat", wake_columns()).parent),
        "envelope": (plots.envelope_plot, envelope_folder(tmp_path / "model")),
    }
    for name, (function, source) in drawings.items():
        picture = tmp_path / f"{name}.png"
        function(source, picture)
        assert png_size(picture) == (630, 360)


def test_trip_plot_draws(tmp_path):
    picture = tmp_path / "trip.png"
    plots.trip_plot(trip_run(tmp_path / "trip"), picture, samples=3)
    assert png_size(picture) == (630, 360)
