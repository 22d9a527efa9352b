"""Ripple crossing count tests"""

from pathlib import Path

import numpy
import pytest

from arnbb import ripple
from arnbb.steps import COLUMNS, BadWaveform, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
LEVEL = 0.9


def pulses(time, spans):
    return sum((numpy.where((time >= start) & (time < stop), VDD, 0.0) for start, stop in spans), numpy.zeros_like(time))


def bench(up=((6e-6, 12e-6),), down=((26e-6, 32e-6),), beyond=0.14, back=True):
    """A slow push crossing from 2 to 20 us and a pull crossing from 20 to 38 us, with the flag pulses given."""
    time = numpy.linspace(0, 40e-6, 40001)
    shape = numpy.interp(time, [0, 2e-6, 11e-6, 20e-6, 29e-6, 38e-6, 40e-6], [0, 0, beyond, 0, -beyond, 0, 0])
    if not back:
        shape = numpy.where(time > 30e-6, -beyond, shape)
    ripple = 0.01 * numpy.sin(2 * numpy.pi * 5e6 * time)
    return {"time": time, "v(up)": pulses(time, up), "v(dn)": pulses(time, down),
            "v(vcmd)": LEVEL + shape, "v(vsns)": LEVEL + ripple, "v(vdd)": numpy.full_like(time, VDD)}


def test_one_firing_a_crossing():
    found = ripple.count_firings(bench())
    assert (found.push_firings, found.pull_firings, found.other_firings, found.wake_firings) == (1, 1, 0, 0)


def test_chatter_counts_every_firing_on_its_own_side():
    found = ripple.count_firings(bench(up=((6e-6, 6.1e-6), (6.2e-6, 6.3e-6), (6.4e-6, 12e-6)),
                                       down=((26e-6, 26.1e-6), (26.2e-6, 32e-6))))
    assert (found.push_firings, found.pull_firings, found.other_firings) == (3, 2, 0)


def test_wrong_source_in_the_push_crossing_is_counted_apart():
    found = ripple.count_firings(bench(down=((8e-6, 8.1e-6), (26e-6, 32e-6))))
    assert (found.push_firings, found.pull_firings, found.other_firings) == (1, 1, 1)


def test_swapped_flags_give_no_firing_a_crossing():
    found = ripple.count_firings(bench(up=((26e-6, 32e-6),), down=((6e-6, 12e-6),)))
    assert (found.push_firings, found.pull_firings, found.other_firings) == (0, 0, 2)


def test_firing_at_rest_is_counted_apart():
    found = ripple.count_firings(bench(up=((6e-6, 12e-6), (39e-6, 39.1e-6))))
    assert (found.push_firings, found.other_firings, found.wake_firings) == (1, 1, 0)


def test_firing_during_wake_up_is_counted_alone():
    found = ripple.count_firings(bench(up=((1e-6, 1.01e-6), (6e-6, 12e-6)), down=((1.5e-6, 1.6e-6), (26e-6, 32e-6))))
    assert (found.push_firings, found.pull_firings, found.other_firings, found.wake_firings) == (1, 1, 0, 2)


def test_threshold_follows_the_supply():
    table = bench()
    table["v(up)"] = table["v(up)"] * 0.4
    assert ripple.count_firings(table).push_firings == 0


def test_ramp_short_of_the_window_fails():
    with pytest.raises(BadWaveform):
        ripple.count_firings(bench(beyond=0.08))


def test_run_ending_inside_a_crossing_fails():
    with pytest.raises(BadWaveform):
        ripple.count_firings(bench(back=False))


def test_reads_a_written_file(tmp_path, capsys):
    table = bench(up=((6e-6, 6.1e-6), (6.4e-6, 12e-6)))
    path = tmp_path / "ripple.dat"
    numpy.savetxt(path, numpy.column_stack([table[name] for name in COLUMNS]), header=" ".join(COLUMNS), comments="")
    assert ripple.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "push_firings = 2" in out
    assert "pull_firings = 1" in out
    assert "other_firings = 0" in out
    assert "wake_firings = 0" in out


def test_garbled_file_fails(capsys):
    assert ripple.main([str(CASES / "ripple_garbled.dat")]) == 1
    assert "push_firings" not in capsys.readouterr().out


def test_missing_flag_column_fails():
    with pytest.raises(BadWaveform):
        read_table(CASES / "ripple_no_down.dat")


def test_missing_file_fails(tmp_path):
    assert ripple.main([str(tmp_path / "absent.dat")]) == 1
