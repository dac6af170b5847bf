import math

import numpy as np
import pytest

from measure import ripple
from measure.waveform import MeasureError
from model import bench, fit, record

UT = 0.025865


# RIPPLE STATISTICS

def sine(amplitude, offset=1.8, count=200001, stop=1e-3, frequency=1e6):
    t = np.linspace(0, stop, count)
    return t, offset + amplitude * np.sin(2 * math.pi * frequency * t)


def test_ripple_of_a_sine():
    t, v = sine(0.01)
    figures = ripple.statistics(t, v, 0)
    assert figures["ripple_rms_mv"] == pytest.approx(10 / math.sqrt(2), rel=1e-3)
    assert figures["ripple_pp_mv"] == pytest.approx(20, rel=1e-3)
    # |sin| exceeds 0.99955 for 0.1% of the time
    assert figures["ripple_p999_mv"] == pytest.approx(10 * math.cos(math.pi * 0.001 / 2), rel=1e-4)
    assert figures["vout_mean"] == pytest.approx(1.8, abs=1e-6)


def test_ripple_ignores_the_offset_and_the_start():
    t, v = sine(0.002, offset=1.75)
    v = np.where(t < 1e-4, 0.0, v)
    figures = ripple.statistics(t, v, 1e-4)
    assert figures["ripple_pp_mv"] == pytest.approx(4, rel=1e-3)


def test_ripple_percentile_sees_rare_spikes():
    t, v = sine(0.0, count=100001)
    v[::500] -= 0.05                  # 0.2% of the samples
    assert ripple.statistics(t, v, 0)["ripple_p999_mv"] == pytest.approx(50, rel=0.01)


def test_ripple_refuses_uneven_samples():
    t, v = sine(0.01)
    t = t ** 1.01 * (1e-3 / t[-1] ** 1.01)
    with pytest.raises(MeasureError, match="evenly"):
        ripple.statistics(t, v, 0)


def test_ripple_refuses_a_window_outside_the_data():
    t, v = sine(0.01)
    with pytest.raises(MeasureError, match="outside"):
        ripple.statistics(t, v, 2e-3)


def test_ripple_reads_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "ripple.txt").write_text("0 1.8\n1e-9 1.8x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        ripple.main([])


# PASS DEVICE FIT

def test_ekv_fit_returns_its_own_device():
    vsg = np.linspace(0.3, 2.0, 341)
    current = fit.ekv_current(vsg, 2e-3, 1.6, 0.95, UT)
    specific, slope, threshold, error = fit.fit_ekv(vsg, current, UT)
    assert specific == pytest.approx(2e-3, rel=0.05)
    assert slope == pytest.approx(1.6, rel=0.02)
    assert threshold == pytest.approx(0.95, abs=0.01)
    assert error < 0.01


def test_ekv_fit_refuses_a_falling_current():
    vsg = np.linspace(0.3, 2.0, 341)
    current = fit.ekv_current(vsg, 2e-3, 1.6, 0.95, UT)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(vsg, current[::-1], UT)


def test_channel_modulation_known_answer():
    base = np.array([50e-6, 200e-6, 1e-3, 5e-3])
    lam = 0.2
    high, low = base * (1 + lam * 1.8), base * (1 + lam * 1.5)
    assert fit.channel_modulation(high, low, 1.8, 1.5) == pytest.approx(lam, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.channel_modulation(high, low, 1.5, 1.8)


# ADAPTIVE TAIL

def test_tail_is_bounded_by_one_over_one_less_k():
    assert fit.tail_ratio(1.0, 1.5, 0.9, 0.3, UT) == pytest.approx(10, rel=1e-6)
    assert fit.tail_ratio(0.0, 1.5, 0.9, 0.3, UT) == pytest.approx(1)
    assert fit.tail_ratio(-1.0, 1.5, 0.9, 0.3, UT) == pytest.approx(10, rel=1e-6)


def test_pair_slope_round_trip():
    ratio = fit.tail_ratio(0.03, 1.8, 0.92, 0.3, UT)
    assert fit.fit_pair_slope(0.03, ratio, 0.92, 0.3, UT) == pytest.approx(1.8, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_pair_slope(0.03, 0.9, 0.92, 0.3, UT)


def test_tail_limit_round_trip():
    assert fit.soft_limit(30e-6, fit.fit_tail_limit(30e-6, 10e-6)) == pytest.approx(10e-6)


def test_log_bisect_both_directions():
    assert fit.log_bisect(lambda x: 1 / x, 0.25, 1, 100, rising=False) == pytest.approx(4, rel=1e-6)
    assert fit.log_bisect(lambda x: x * x, 9, 1, 100, rising=True) == pytest.approx(3, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.log_bisect(lambda x: x, 1000, 1, 100, rising=True)


# LOAD RECORD

def test_load_record_is_fixed_by_its_seed():
    first = record.load_record(7, 200e-6)
    again = record.load_record(7, 200e-6)
    other = record.load_record(8, 200e-6)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1][:50], other[1][:50])


def test_load_record_stays_in_range():
    times, currents = record.load_record(1, 400e-6)
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(400e-6)
    assert currents.min() >= 0 and currents.max() <= 10e-3
    assert currents.max() > 8e-3
    intervals = np.diff(times)
    periods = intervals[(intervals > 0) & (intervals < 0.5 / 20e6 * 1.01)]
    assert periods.size > 0


# BENCH PLUMBING

def test_fill_refuses_a_placeholder_left_over():
    assert bench.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(bench.BenchError):
        bench.fill("a @X@ @Y@", {"X": 1})


def test_echoed_refuses_short_lines():
    assert bench.echoed("ota 1 2\nother\nota 3 4\n", "ota", 2).tolist() == [[1, 2], [3, 4]]
    with pytest.raises(bench.BenchError):
        bench.echoed("ota 1\n", "ota", 2)
    with pytest.raises(bench.BenchError):
        bench.echoed("nothing\n", "ota", 2)


def test_setting_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.setting("SIGNOFF_DIR")
