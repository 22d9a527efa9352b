"""Wake-up hold reader tests"""

from pathlib import Path

import numpy
import pytest

from arnbb import wake_hold
from arnbb.steps import BadWaveform

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EN_AT = 1e-6


def pulses(time, spans):
    return sum((numpy.where((time >= start) & (time < stop), VDD, 0.0) for start, stop in spans), numpy.zeros_like(time))


def run(up=((1.37e-6, 9e-6),), down=(), stop=2.4e-6, en_at=EN_AT):
    """EN rising at 1 us and the flag pulses given, each held to its stop (9 us: to the end)."""
    time = numpy.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    return {"time": time, "v(up)": pulses(time, up), "v(dn)": pulses(time, down),
            "v(en)": numpy.where(time >= en_at, VDD, 0.0), "v(vdd)": numpy.full_like(time, VDD)}


def test_one_rise_that_holds():
    found = wake_hold.read_wake(run(), "v(up)", "v(dn)")
    assert (found.edges, found.drops, found.wrong_rises) == (1, 0, 0)
    assert found.wake_s == pytest.approx(0.37e-6, abs=2e-9)


def test_drop_out_and_second_firing():
    # the fault: UP rises 0.37 us after EN, falls 32 ns later and rises again 48 ns after that
    found = wake_hold.read_wake(run(up=((1.37e-6, 1.402e-6), (1.45e-6, 9e-6))), "v(up)", "v(dn)")
    assert (found.edges, found.drops) == (3, 1)
    assert found.wake_s == pytest.approx(0.37e-6, abs=2e-9)


def test_drop_out_that_stays_off():
    found = wake_hold.read_wake(run(up=((1.37e-6, 1.402e-6),)), "v(up)", "v(dn)")
    assert (found.edges, found.drops) == (2, 1)


def test_wrong_flag_is_counted_in_both_orders():
    table = run(up=((1.37e-6, 9e-6),), down=((1.2e-6, 1.21e-6), (1.5e-6, 1.6e-6)))
    assert wake_hold.read_wake(table, "v(up)", "v(dn)").wrong_rises == 2
    swapped = wake_hold.read_wake(table, "v(dn)", "v(up)")
    assert (swapped.edges, swapped.drops, swapped.wrong_rises) == (4, 2, 1)
    assert swapped.wake_s == pytest.approx(0.2e-6, abs=2e-9)


def test_no_firing_gives_no_edge():
    found = wake_hold.read_wake(run(up=()), "v(up)", "v(dn)")
    assert found.edges == 0
    assert found.wake_s != found.wake_s


def test_threshold_follows_the_supply():
    table = run()
    table["v(up)"] = table["v(up)"] * 0.4
    assert wake_hold.read_wake(table, "v(up)", "v(dn)").edges == 0


def test_run_without_enable_fails():
    table = run()
    table["v(en)"] = numpy.zeros_like(table["time"])
    with pytest.raises(BadWaveform):
        wake_hold.read_wake(table, "v(up)", "v(dn)")


def test_run_ending_too_soon_after_enable_fails():
    with pytest.raises(BadWaveform):
        wake_hold.read_wake(run(stop=1.9e-6), "v(up)", "v(dn)")


def write(folder, side, table):
    path = folder / f"wake_hold_{side}.dat"
    numpy.savetxt(path, numpy.column_stack([table[name] for name in wake_hold.COLUMNS]),
                  header=" ".join(wake_hold.COLUMNS), comments="")


def test_reads_both_written_files(tmp_path, capsys):
    write(tmp_path, "push", run(up=((1.37e-6, 1.402e-6), (1.45e-6, 9e-6))))
    write(tmp_path, "pull", run(up=(), down=((1.4e-6, 9e-6),)))
    assert wake_hold.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "push_edges = 3" in out
    assert "push_drops = 1" in out
    assert "push_wake_us = 0.37" in out
    assert "pull_edges = 1" in out
    assert "pull_drops = 0" in out
    assert "pull_wake_us = 0.40" in out
    assert "wrong_rises = 0" in out


def test_missing_side_file_fails(tmp_path, capsys):
    write(tmp_path, "push", run())
    assert wake_hold.main([str(tmp_path)]) == 1
    assert "pull_edges" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    write(tmp_path, "push", run())
    (tmp_path / "wake_hold_pull.dat").write_text((CASES / "wake_hold_garbled.dat").read_text())
    assert wake_hold.main([str(tmp_path)]) == 1
    assert "wrong_rises" not in capsys.readouterr().out
