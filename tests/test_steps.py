"""Step counting tests"""

from pathlib import Path

import numpy
import pytest

from arnbb import steps

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def pulse(time, start, stop):
    return numpy.where((time >= start) & (time < stop), VDD, 0.0)


def bench(up_pulses=((3.05e-6, 3.5e-6),), down_pulses=((28.05e-6, 28.5e-6),), final_up=1.39, final_down=0.41):
    """A step up at 3 us and down at 28 us, with the given source pulses and settled outputs."""
    time = numpy.linspace(0, 53e-6, 5301)
    command = numpy.where((time >= 3e-6) & (time < 28e-6), 1.4, 0.4)
    sense = numpy.where(time < 3e-6, 0.4, numpy.where(time < 28e-6, final_up, final_down))
    up = sum((pulse(time, *one) for one in up_pulses), numpy.zeros_like(time))
    down = sum((pulse(time, *one) for one in down_pulses), numpy.zeros_like(time))
    return {"time": time, "v(up)": up, "v(dn)": down, "v(vcmd)": command, "v(vsns)": sense, "v(vdd)": numpy.full_like(time, VDD)}


def test_clean_up_and_down():
    found = steps.count_steps(bench())
    assert [step.rising for step in found] == [True, False]
    assert [step.clean for step in found] == [True, True]
    assert found[0].start == pytest.approx(3e-6, abs=0.02e-6)
    assert found[1].start == pytest.approx(28e-6, abs=0.02e-6)


def test_chatter_counts_each_firing():
    found = steps.count_steps(bench(up_pulses=((3.05e-6, 3.5e-6), (4e-6, 4.2e-6))))
    assert found[0].push_fires == 2
    assert not found[0].clean
    assert found[1].clean


def test_wrong_source_fails_the_step():
    found = steps.count_steps(bench(up_pulses=(), down_pulses=((3.05e-6, 3.5e-6), (28.05e-6, 28.5e-6))))
    assert (found[0].push_fires, found[0].pull_fires) == (0, 1)
    assert [step.clean for step in found] == [False, True]


def test_swapped_sources_fail_both_steps():
    found = steps.count_steps(bench(up_pulses=((28.05e-6, 28.5e-6),), down_pulses=((3.05e-6, 3.5e-6),)))
    assert [step.clean for step in found] == [False, False]


def test_error_left_outside_the_window():
    found = steps.count_steps(bench(final_up=1.25))
    assert found[0].final_error == pytest.approx(0.15)
    assert not found[0].clean
    found = steps.count_steps(bench(final_down=0.55))
    assert found[1].final_error == pytest.approx(-0.15)
    assert not found[1].clean


def test_error_inside_the_window_either_sign():
    found = steps.count_steps(bench(final_up=1.45, final_down=0.35))
    assert [step.clean for step in found] == [True, True]


def test_pulse_before_the_step_is_not_counted_in_it():
    found = steps.count_steps(bench(up_pulses=((1e-6, 1.2e-6), (3.05e-6, 3.5e-6))))
    assert found[0].push_fires == 1


def test_threshold_follows_the_supply():
    table = bench()
    table["v(up)"] = table["v(up)"] * 0.4
    found = steps.count_steps(table)
    assert found[0].push_fires == 0


def test_flat_command_fails():
    table = bench()
    table["v(vcmd)"] = numpy.full_like(table["time"], 0.9)
    with pytest.raises(steps.BadWaveform):
        steps.count_steps(table)


def test_reads_a_written_file(tmp_path):
    table = bench()
    path = tmp_path / "system.dat"
    names = list(steps.COLUMNS)
    rows = numpy.column_stack([table[name] for name in names])
    numpy.savetxt(path, rows, header=" ".join(names), comments="")
    found = steps.count_steps(steps.read_table(path))
    assert sum(step.clean for step in found) == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(steps.BadWaveform):
        steps.read_table(tmp_path / "absent.dat")


def test_garbled_file_fails():
    with pytest.raises(steps.BadWaveform):
        steps.read_table(CASES / "steps_garbled.dat")


def test_missing_column_fails():
    with pytest.raises(steps.BadWaveform):
        steps.read_table(CASES / "steps_no_sense.dat")


def test_command_line_fails_on_garbled_input(capsys):
    assert steps.main([str(CASES / "steps_garbled.dat")]) == 1
    assert "clean_steps" not in capsys.readouterr().out


def test_swing_past_zero_after_each_source():
    table = bench()
    time = table["time"]
    dip = (time > 3.6e-6) & (time < 3.7e-6)
    table["v(vsns)"] = numpy.where(dip, 1.44, table["v(vsns)"])
    bump = (time > 28.6e-6) & (time < 28.7e-6)
    table["v(vsns)"] = numpy.where(bump, 0.33, table["v(vsns)"])
    found = steps.count_steps(table)
    assert found[0].swing_past == pytest.approx(0.04)
    assert found[1].swing_past == pytest.approx(0.07)


def test_swing_before_the_source_fires_is_not_counted():
    table = bench(up_pulses=((3.8e-6, 3.9e-6),))
    time = table["time"]
    early = (time > 3.5e-6) & (time < 3.6e-6)
    table["v(vsns)"] = numpy.where(early, 1.50, table["v(vsns)"])
    found = steps.count_steps(table)
    assert found[0].swing_past == pytest.approx(-0.01)


def test_swing_is_unknown_without_a_firing():
    found = steps.count_steps(bench(up_pulses=()))
    assert numpy.isnan(found[0].swing_past)


def short_bench(low, high, first_pulses, second_pulses, settled_first, settled_second, back=None):
    """A command from low to high at 3 us and back at 28 us, with the sources that fired.

    back, if given, is the level of the step back (a step taken from where the output stands)."""
    time = numpy.linspace(0, 53e-6, 5301)
    command = numpy.where(time < 3e-6, low, numpy.where(time < 28e-6, high, low if back is None else back))
    sense = numpy.where(time < 3e-6, low, numpy.where(time < 28e-6, settled_first, settled_second))
    first = sum((pulse(time, *one) for one in first_pulses), numpy.zeros_like(time))
    second = sum((pulse(time, *one) for one in second_pulses), numpy.zeros_like(time))
    up, down = (first, second) if high > low else (second, first)
    return {"time": time, "v(up)": up, "v(dn)": down, "v(vcmd)": command, "v(vsns)": sense, "v(vdd)": numpy.full_like(time, VDD)}


def test_step_just_past_the_window_up_first():
    found = steps.count_steps(short_bench(0.9, 1.02, ((3.05e-6, 3.1e-6),), ((28.05e-6, 28.1e-6),), 1.01, 0.91))
    assert [step.rising for step in found] == [True, False]
    assert [step.clean for step in found] == [True, True]


def test_step_just_past_the_window_down_first():
    found = steps.count_steps(short_bench(0.9, 0.78, ((3.05e-6, 3.1e-6),), ((28.05e-6, 28.1e-6),), 0.79, 0.89))
    assert [step.rising for step in found] == [False, True]
    assert (found[0].push_fires, found[0].pull_fires) == (0, 1)
    assert (found[1].push_fires, found[1].pull_fires) == (1, 0)
    assert [step.clean for step in found] == [True, True]


def test_short_step_with_the_wrong_source_is_not_clean():
    found = steps.count_steps(short_bench(0.9, 0.78, (), ((3.05e-6, 3.1e-6), (28.05e-6, 28.1e-6)), 0.79, 0.89))
    assert (found[0].push_fires, found[0].pull_fires) == (1, 0)
    assert [step.clean for step in found] == [False, True]


def test_command_inside_the_window_fails():
    with pytest.raises(steps.BadWaveform):
        steps.count_steps(short_bench(0.9, 0.98, (), (), 0.98, 0.9))


def test_step_back_past_the_start_level_down_first():
    # down from 0.9 to 0.78, the output left at 0.80, the step back to 0.92 rises past the start
    found = steps.count_steps(short_bench(0.9, 0.78, ((3.05e-6, 3.1e-6),), ((28.05e-6, 28.1e-6),), 0.80, 0.91, back=0.92))
    assert [step.rising for step in found] == [False, True]
    assert [round(step.start * 1e6, 2) for step in found] == [3.0, 28.0]
    assert (found[1].push_fires, found[1].pull_fires) == (1, 0)
    assert [step.clean for step in found] == [True, True]


def test_step_back_short_of_the_start_level_up_first():
    # up from 0.9 to 1.02, the output left at 1.00, the step back to 0.88 falls below the start
    found = steps.count_steps(short_bench(0.9, 1.02, ((3.05e-6, 3.1e-6),), ((28.05e-6, 28.1e-6),), 1.00, 0.89, back=0.88))
    assert [step.rising for step in found] == [True, False]
    assert (found[1].push_fires, found[1].pull_fires) == (0, 1)
    assert [step.clean for step in found] == [True, True]


def test_step_back_with_the_wrong_source_is_not_clean():
    found = steps.count_steps(short_bench(0.9, 0.78, ((3.05e-6, 3.1e-6),), (), 0.80, 0.80, back=0.92))
    assert (found[1].push_fires, found[1].pull_fires) == (0, 0)
    assert [step.clean for step in found] == [True, False]


def test_a_small_move_of_the_command_is_no_step():
    # a 2 mV glitch on a 120 mV swing stays below the 2% share
    time = numpy.linspace(0, 53e-6, 5301)
    command = numpy.where((time >= 3e-6) & (time < 28e-6), 1.02, 0.9) + numpy.where((time >= 10e-6) & (time < 10.1e-6), 0.002, 0.0)
    starts = steps.step_starts(time, command)
    assert [(round(time[index] * 1e6, 2), rising) for index, rising in starts] == [(3.0, True), (28.0, False)]
