"""Model bench measurement and fit tests"""

import math
from pathlib import Path

import numpy
import pytest

from arnbb import model

CASES = Path(__file__).parent / "cases"


# fits against figures made by the model's own equations
def synthetic_runs(width, taus, rests=(0.1, 0.095)):
    return [(rest, [(overdrive, float(model.preamp_delay(tau, width, rest, overdrive))) for overdrive in (0.02, 0.05, 0.1)])
            for rest, tau in zip(rests, taus)]


def test_preamp_fit_recovers_width_and_lags():
    width, taus, worst = model.fit_preamp(synthetic_runs(0.04, (25e-9, 31e-9)))
    assert width == pytest.approx(0.04, rel=1e-3)
    assert taus == pytest.approx([25e-9, 31e-9], rel=1e-3)
    assert worst < 1e-3


def test_preamp_fit_keeps_levels_in_order():
    _, taus, _ = model.fit_preamp(synthetic_runs(0.04, (31e-9, 25e-9)))
    assert taus == pytest.approx([31e-9, 25e-9], rel=1e-3)


def test_preamp_delay_falls_with_overdrive():
    delays = [float(model.preamp_delay(30e-9, 0.04, 0.1, overdrive)) for overdrive in (0.02, 0.05, 0.1)]
    assert delays[0] > delays[1] > delays[2]
    assert delays[2] == pytest.approx(30e-9 * math.log(2))


def test_preamp_fit_rejects_shapes_it_cannot_follow():
    # delay growing with overdrive is no comparator
    runs = [(0.1, [(0.02, 20e-9), (0.05, 40e-9), (0.1, 80e-9)])]
    with pytest.raises(model.ModelError):
        model.fit_preamp(runs)


def test_preamp_fit_rejects_missing_and_garbled_points():
    with pytest.raises(model.ModelError):
        model.fit_preamp([(0.1, [(0.05, 40e-9)])])
    with pytest.raises(model.ModelError):
        model.fit_preamp([(0.1, [(0.02, math.nan), (0.05, 40e-9)])])
    with pytest.raises(model.ModelError):
        model.fit_preamp([])


def test_release_lag_inverts_its_equation():
    width, trip, hysteresis, overdrive, tau = 0.04, 0.1, 0.006, 0.05, 40e-9
    start = math.tanh((overdrive + hysteresis) / width)
    end = math.tanh((hysteresis - trip) / width)
    delay = tau * math.log((start - end) / -end)
    assert model.release_tau(width, trip, hysteresis, overdrive, delay) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.release_tau(width, trip, hysteresis, overdrive, -delay)


def test_current_fit_is_a_quadratic_about_0p9():
    middle, slope, curvature = model.fit_current((0.5, 0.9, 1.3), (9e-3, 10e-3, 12e-3))
    assert middle == pytest.approx(10e-3)
    assert slope == pytest.approx(3e-3 / 0.8)
    assert curvature == pytest.approx((12e-3 - 2 * 10e-3 + 9e-3) / (2 * 0.16))
    with pytest.raises(model.ModelError):
        model.fit_current((0.5, 0.9), (9e-3, 10e-3))
    with pytest.raises(model.ModelError):
        model.fit_current((0.5, 0.9, 1.3), (9e-3, math.inf, 10e-3))


def test_surge_fit_recovers_amplitude_and_decay():
    settled, amplitude, tau = 11e-3, 3.5e-3, 450e-9
    mean100 = settled + amplitude * tau / 100e-9 * -math.expm1(-100e-9 / tau)
    at500 = settled + amplitude * math.exp(-500e-9 / tau)
    found, decay = model.fit_surge(settled, mean100, at500)
    assert found == pytest.approx(amplitude, rel=1e-6)
    assert decay == pytest.approx(tau, rel=1e-6)


def test_surge_fit_without_excess_is_zero():
    assert model.fit_surge(11e-3, 10.8e-3, 10.9e-3)[0] == 0.0
    with pytest.raises(model.ModelError):
        model.fit_surge(11e-3, math.nan, 11e-3)


def ramp(start, stop, low, high):
    time = numpy.linspace(0, 10e-6, 10001)
    output = numpy.clip(low + (high - low) * (time - start) / (stop - start), min(low, high), max(low, high))
    return time, output


def test_rise_time_of_a_ramp():
    time, output = ramp(2e-6, 3e-6, 0.5, 1.3)
    assert model.rise_time(time, output, 0.5, 1.3, 1e-6) == pytest.approx(0.8e-6, rel=1e-3)


def test_rise_time_of_a_falling_output_fails():
    time, output = ramp(2e-6, 3e-6, 1.3, 0.5)
    with pytest.raises(model.ModelError):
        model.rise_time(time, output, 0.5, 1.3, 1e-6)


def test_overshoot_takes_the_highest_point():
    time = numpy.linspace(0, 10e-6, 1001)
    output = 1.3 + 0.05 * numpy.exp(-((time - 4e-6) / 0.2e-6) ** 2) + 0.12 * numpy.exp(-((time - 6e-6) / 0.2e-6) ** 2)
    assert model.overshoot(time, output, 1.3, 2e-6, 9e-6) == pytest.approx(0.12, abs=1e-3)
    assert model.overshoot(time[::-1], output[::-1], 1.3, 2e-6, 9e-6) == pytest.approx(0.12, abs=1e-3)
    assert model.overshoot(time, output, 1.3, 2e-6, 5e-6) == pytest.approx(0.05, abs=1e-3)


def test_delay_error_picks_the_larger_side_in_either_order():
    transistor = {"push": 40.0, "pull": 50.0}
    assert model.delay_error_pct(transistor, {"push": 44.0, "pull": 51.0}) == (pytest.approx(10.0), "push")
    assert model.delay_error_pct(transistor, {"push": 40.4, "pull": 40.0}) == (pytest.approx(20.0), "pull")
    with pytest.raises(model.ModelError):
        model.delay_error_pct(transistor, {"push": 40.0})


def test_values_are_read_from_a_log():
    text = "delay_push_ns = 4.1e+01\nnoise\nsource_ma = 1.1e+01 from= 1e-06 to= 2e-06\n"
    assert model.read_values(text, ("delay_push_ns", "source_ma"), "log") == {"delay_push_ns": 41.0, "source_ma": 11.0}
    with pytest.raises(model.ModelError):
        model.read_values(text, ("delay_pull_ns",), "log")
    with pytest.raises(model.ModelError):
        model.read_values("delay_push_ns = nan\n", ("delay_push_ns",), "log")


def test_record_figures_from_a_waveform_file(tmp_path):
    # full-range rise from 2.1 to 2.6 us, then 80 mV past 1.3 V and back
    time = numpy.linspace(0, 16e-6, 1601)
    output = numpy.interp(time, [0, 2.1e-6, 2.6e-6, 2.7e-6, 4e-6, 16e-6], [0.5, 0.5, 1.3, 1.38, 1.3, 1.3])
    path = tmp_path / "envelope.dat"
    rows = "\n".join(f"{t:.6e} {v:.6e} {v:.6e}" for t, v in zip(time, output))
    path.write_text(" time v(vcmd) v(vsns)\n" + rows + "\n")
    table = model.read_record(path)
    rise, peak = model.record_figures(table)
    assert rise == pytest.approx(0.4e-6, rel=0.02)
    assert peak == pytest.approx(0.08, abs=1e-3)


def test_garbled_waveform_file_fails():
    with pytest.raises(model.ModelError):
        model.read_record(CASES / "envelope_garbled.dat")
    with pytest.raises(model.ModelError):
        model.read_record(CASES / "no_such_file.dat")


def test_compose_swaps_includes_and_sets_parameters_last():
    deck = "title\n.include macro.inc\n.param level=0.9\n.end\n"
    text = model.compose(deck, "/h.spice", {"macro.inc": "/m.inc"}, {"level": 0.5})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /m.inc"]
    assert lines[-2:] == [".param level=0.5", ".end"]
    with pytest.raises(model.ModelError):
        model.compose("title\n.include other.inc\n", "/h.spice", {})


# release step of the steered segments
def test_steered_follows_the_pins():
    # one full segment for HYS0, two for HYS1, one half segment for either
    assert [model.steered(10.0, 5.0, setting) for setting in (0, 1, 2, 3)] == [0.0, 15.0, 25.0, 35.0]


def test_steered_keeps_step_and_half_apart():
    # swapping the steps must change every non-zero setting, so a swap or a factor of 2 is caught
    assert [model.steered(5.0, 10.0, setting) for setting in (1, 2, 3)] == [15.0, 20.0, 25.0]
    assert model.steered(20.0, 5.0, 1) != pytest.approx(model.steered(10.0, 5.0, 1))


def test_steered_rejects_garbled_input():
    for setting in (4, -1, 1.5, "1"):
        with pytest.raises(model.ModelError):
            model.steered(10.0, 5.0, setting)
    with pytest.raises(model.ModelError):
        model.steered(float("nan"), 5.0, 1)


def test_fit_steps_known_answer():
    step, half, worst = model.fit_steps({1: 15.5, 2: 25.8, 3: 36.1})
    assert step == pytest.approx(10.3)
    assert half == pytest.approx(5.2)
    assert worst == pytest.approx(0, abs=1e-9)


def test_fit_steps_in_both_orders():
    # a large half step against a small full step, and the reverse, with the settings given in any order
    assert model.fit_steps({3: 25.0, 1: 15.0, 2: 20.0})[:2] == pytest.approx((5.0, 10.0))
    assert model.fit_steps({2: 25.0, 3: 35.0, 1: 15.0})[:2] == pytest.approx((10.0, 5.0))


def test_fit_steps_reports_a_setting_off_the_law():
    # the half segment steered by HYS0 alone: setting 2 loses its half step
    step, half, worst = model.fit_steps({1: 15.0, 2: 20.0, 3: 35.0})
    assert worst > 1.0


def test_fit_steps_rejects_missing_and_garbled_settings():
    with pytest.raises(model.ModelError):
        model.fit_steps({1: 15.0, 3: 35.0})
    with pytest.raises(model.ModelError):
        model.fit_steps({1: 15.0, 2: float("nan"), 3: 35.0})
    with pytest.raises(model.ModelError):
        model.fit_steps({1: 15.0, 2: "25", 3: 35.0})
    with pytest.raises(model.ModelError):
        model.fit_steps({1: 5.0, 2: 5.0, 3: 5.0})


# extra lag of a moving tap
def test_tap_lag_known_answer():
    assert model.tap_lag(7.3, 2.0) == pytest.approx(5.3e-9)


def test_tap_lag_keeps_the_order_of_its_inputs():
    # a tap faster than the plain one gets the floor, not a negative lag
    assert model.tap_lag(2.0, 7.3) == pytest.approx(0.1e-9)
    assert model.tap_lag(7.3, 2.0) > model.tap_lag(3.0, 2.0)


def test_tap_lag_rejects_garbled_input():
    with pytest.raises(model.ModelError):
        model.tap_lag(float("nan"), 2.0)
    with pytest.raises(model.ModelError):
        model.tap_lag(7.3, 0.0)
