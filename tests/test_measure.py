import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import brownout, line_step, load_step, loop, ota, psrr, sense, system, wakeup, waveform
from helpers import fails, figures, run_figures, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
US = 1e-6


def uneven_time(stop, step=5e-9, seed=1):
    """A time axis with uneven steps, as a transient writes."""
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# LOAD STEP

def dip(t, step, depth, tau):
    x = np.clip((t - step) / tau, 0, None)
    return depth * x * np.exp(1 - x)


def load_step_wave(t, baseline=1.79, depth=0.150, tau=0.5 * US, step=5 * US):
    vout = baseline - dip(t, step, depth, tau)
    vout[t < 2 * US] = 1.0
    return vout


def recovery_expected(depth, baseline, tau):
    low, high = 1.0, 50.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if depth * middle * math.exp(1 - middle) > 0.01 * baseline else (low, middle)
    return low * tau


def test_load_step_dip(folder, capsys):
    t = uneven_time(15 * US)
    write_wrdata(folder / "load_step.txt", t, load_step_wave(t))
    values = run_figures(load_step, ["--step-us", "5"], capsys)
    assert values["undershoot_mv"] == pytest.approx(150, abs=2)
    assert values["recovery_us"] == pytest.approx(recovery_expected(0.150, 1.79, 0.5 * US) / US, rel=0.01)


def test_load_step_uses_the_given_step_time(folder, capsys):
    t = uneven_time(15 * US)
    write_wrdata(folder / "load_step.txt", t, load_step_wave(t, depth=0.080, step=7 * US))
    values = run_figures(load_step, ["--step-us", "7"], capsys)
    assert values["undershoot_mv"] == pytest.approx(80, abs=1)


@pytest.mark.parametrize("pwl, start", [("pwl(0 0.1m 3u 0.1m 3.1u 5m)", 3e-6), ("PWL(0 0.1m 7.5u 0.1m 7.6u 5m 9u 5m)", 7.5e-6),
                                        ("pwl(0 0 40n 0 140n 2m)", 40e-9)])
def test_load_step_start_read_from_deck(folder, pwl, start):
    deck = folder / "load_step.sp"
    deck.write_text(f"title\nvin vin 0 3.3\niload vout 0 {pwl}\n.end\n")
    assert load_step.step_start(deck) == pytest.approx(start, rel=1e-9)


def test_load_step_deck_gives_the_step(folder, capsys):
    t = uneven_time(14 * US, step=20e-9)
    write_wrdata(folder / "load_step.txt", t, load_step_wave(t, depth=0.080, step=7 * US))
    (folder / "load_step.sp").write_text("title\niload vout 0 pwl(0 0.1m 7u 0.1m 7.1u 5m)\n.end\n")
    values = run_figures(load_step, ["--deck", str(folder / "load_step.sp")], capsys)
    assert values["undershoot_mv"] == pytest.approx(80, abs=0.5)


@pytest.mark.parametrize("text, message", [
    ("title\nvin vin 0 3.3\n.end\n", "0 lines"),
    ("title\niload vout 0 dc 1m\n.end\n", "no pwl"),
    ("title\niload vout 0 pwl(0 0.1m 3.1.2u 0.1m 3.1u 5m)\n.end\n", "not a SPICE number"),
    ("title\niload vout 0 pwl(0 0.1m 3u 0.1m 3.1u)\n.end\n", "not time and value pairs"),
    ("title\niload vout 0 pwl(0 0.1m 3u 0.1m)\n.end\n", "never changes"),
])
def test_load_step_bad_deck_fails(folder, text, message):
    deck = folder / "load_step.sp"
    deck.write_text(text)
    with pytest.raises(waveform.MeasureError, match=message):
        load_step.step_start(deck)


def test_load_step_missing_deck_fails(folder):
    with pytest.raises(waveform.MeasureError, match="can't read"):
        load_step.step_start(folder / "absent.sp")


def test_load_step_recovery_waits_for_late_excursion(folder, capsys):
    t = uneven_time(15 * US)
    vout = load_step_wave(t) - dip(t, 10 * US, 0.030, 0.2 * US)
    write_wrdata(folder / "load_step.txt", t, vout)
    values = run_figures(load_step, ["--step-us", "5"], capsys)
    assert values["undershoot_mv"] == pytest.approx(150, abs=2)
    assert 10.2 < values["recovery_us"] + 5 < 11.5


def test_load_step_overshoot_only_fails(folder, capsys):
    t = uneven_time(15 * US)
    write_wrdata(folder / "load_step.txt", t, 1.8 + dip(t, 5 * US, 0.150, 0.5 * US))
    fails(load_step, ["--step-us", "5"], capsys, "never falls")


def test_load_step_never_recovering_fails(folder, capsys):
    t = uneven_time(15 * US)
    vout = load_step_wave(t)
    vout[t > 5 * US] = np.minimum(vout[t > 5 * US], 1.70)
    write_wrdata(folder / "load_step.txt", t, vout)
    fails(load_step, ["--step-us", "5"], capsys, "not back within 1%")


def test_load_step_window_past_the_end_fails(folder, capsys):
    t = uneven_time(8 * US)
    write_wrdata(folder / "load_step.txt", t, load_step_wave(t))
    fails(load_step, ["--step-us", "5"], capsys, "outside the data")


# WAKE-UP

def wakeup_waves(t, release=2 * US, tau=1 * US, pg_rises=(4 * US, 6 * US), pg_falls=(4.5 * US,), soft_start=0.0):
    """vout rising from the soft start, pg, and ss_rel rising soft_start after the release."""
    later = np.clip(t - release - soft_start, 0, None)
    vout = 1.8 * (1 - np.exp(-later / tau))
    pg = np.zeros_like(t)
    for edge in sorted([(time, 1) for time in pg_rises] + [(time, 0) for time in pg_falls]):
        ramp = np.clip((t - release - edge[0]) / (10e-9), 0, 1)
        pg = pg + (ramp if edge[1] else -ramp) * 1.6
    ss_rel = 1.6 * np.clip((t - release - soft_start) / (10e-9), 0, 1)
    return vout, pg, ss_rel


def bump(t, at, height, width=0.2 * US):
    return height * np.exp(-(((t - at) / width) ** 2))


def step_control(t, start, edge=100e-9):
    return np.clip((t - start) / edge, 0, 1)


def test_wakeup_first_order(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    write_wrdata(folder / "wakeup.txt", t, *wakeup_waves(t))
    values = run_figures(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys)
    assert values["settle_us"] == pytest.approx(math.log(50), abs=0.02)
    assert values["pg_us"] == pytest.approx(6.005, abs=0.01)
    assert values["vout_peak"] == pytest.approx(1.8, abs=1e-3)
    assert "pg_step_dip_mv" not in values


def test_wakeup_band_and_vaon_from_corner(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VAON", "1.6")
    t = uneven_time(27 * US, step=10e-9)
    write_wrdata(folder / "wakeup.txt", t, *wakeup_waves(t))
    values = run_figures(wakeup, ["--release-us", "2", "--band-pct", "1"], capsys)
    assert values["settle_us"] == pytest.approx(math.log(100), abs=0.02)


def test_wakeup_overshoot_sets_peak_and_settling(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    vout, pg, ss_rel = wakeup_waves(t)
    vout = vout + 0.06 * np.exp(-(((t - 12 * US) / (0.5 * US)) ** 2))
    write_wrdata(folder / "wakeup.txt", t, vout, pg, ss_rel)
    values = run_figures(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys)
    assert values["vout_peak"] == pytest.approx(1.86, abs=2e-3)
    expected = 12 + 0.5 * math.sqrt(math.log(0.06 / 0.036)) - 2
    assert values["settle_us"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("heights", [(0.08, 0.03), (0.03, 0.08)])
def test_wakeup_highest_output_before_the_soft_start(folder, capsys, heights):
    t = uneven_time(27 * US, step=10e-9)
    vout, pg, ss_rel = wakeup_waves(t, soft_start=2 * US)
    vout = vout + bump(t, 2.6 * US, heights[0]) + bump(t, 3.3 * US, heights[1])
    write_wrdata(folder / "wakeup.txt", t, vout, pg, ss_rel)
    values = run_figures(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys)
    assert values["vout_pre_ss"] == pytest.approx(0.08, abs=1e-3)
    assert values["settle_us"] == pytest.approx(2 + math.log(50), abs=0.02)


def test_wakeup_pre_soft_start_window_ends_at_the_rise_of_ss_rel(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    vout, pg, ss_rel = wakeup_waves(t, soft_start=2 * US)
    vout = vout + bump(t, 1.5 * US, 0.5) + bump(t, 3.0 * US, 0.02)
    ss_rel = ss_rel + 1.6 * ((t > 0.5 * US) & (t < 1.0 * US))
    write_wrdata(folder / "wakeup.txt", t, vout, pg, ss_rel)
    values = run_figures(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys)
    # the bump before the release and the pulse of ss_rel before it are outside the window
    assert values["vout_pre_ss"] == pytest.approx(0.02, abs=1e-3)


def test_wakeup_ss_rel_that_never_rises_fails(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    vout, pg, _ = wakeup_waves(t)
    write_wrdata(folder / "wakeup.txt", t, vout, pg, np.zeros_like(t))
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "ss_rel never rises")


def test_wakeup_pg_low_at_end_fails(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    write_wrdata(folder / "wakeup.txt", t, *wakeup_waves(t, pg_falls=(4.5 * US, 20 * US)))
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "pg is low")


def test_wakeup_without_vaon_fails(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    write_wrdata(folder / "wakeup.txt", t, *wakeup_waves(t))
    fails(wakeup, ["--release-us", "2"], capsys, "SIGNOFF_VAON")


def test_wakeup_output_that_never_rises_fails(folder, capsys):
    t = uneven_time(27 * US, step=10e-9)
    _, pg, ss_rel = wakeup_waves(t)
    write_wrdata(folder / "wakeup.txt", t, np.zeros_like(t), pg, ss_rel)
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "no wake-up")


# LOAD STEP AFTER POWER-GOOD

PG_RISE = 8.005 * US


def step_time(stop, delay=1.101 * US):
    """An uneven time axis that holds the start of the step, as the simulator's breakpoint there does."""
    return np.union1d(uneven_time(stop, step=10e-9), [PG_RISE + delay])


def wakeup_with_step(t, delay=1.101 * US, depths=(0.120,), offset=0.05):
    """Wake-up waves, then a load step delay after pg's last rise (8.005 us) that leaves vout offset lower."""
    vout, pg, ss_rel = wakeup_waves(t, tau=0.5 * US)
    start = PG_RISE + delay
    for index, depth in enumerate(depths):
        vout = vout - dip(t, start + 3 * US * index, depth, 0.3 * US)
    vout = vout - offset * np.clip((t - start) / (2 * US), 0, 1)
    return vout, pg, ss_rel, step_control(t, start)


def test_wakeup_step_after_pg(folder, capsys):
    t = step_time(15 * US)
    write_wrdata(folder / "wakeup_step.txt", t, *wakeup_with_step(t))
    values = run_figures(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys)
    assert values["pg_step_delay_us"] == pytest.approx(1.101, abs=5e-3)
    assert values["pg_step_dip_mv"] == pytest.approx(120 + 50 * 0.3 / 2, abs=1)
    # the wake-up figures come from the runs without the step
    assert sorted(values) == ["pg_step_delay_us", "pg_step_dip_mv"]


@pytest.mark.parametrize("depths", [(0.150, 0.060), (0.060, 0.150)])
def test_wakeup_step_deepest_dip_in_either_order(folder, capsys, depths):
    t = step_time(15 * US)
    write_wrdata(folder / "wakeup_step.txt", t, *wakeup_with_step(t, depths=depths, offset=0.0))
    values = run_figures(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys)
    assert values["pg_step_dip_mv"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("delay", [0.5 * US, 2.5 * US])
def test_wakeup_step_outside_its_delay_fails(folder, capsys, delay):
    t = step_time(15 * US, delay)
    write_wrdata(folder / "wakeup_step.txt", t, *wakeup_with_step(t, delay=delay))
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "after pg rises")


def test_wakeup_missing_step_fails(folder, capsys):
    t = uneven_time(15 * US, step=10e-9)
    vout, pg, ss_rel, _ = wakeup_with_step(t)
    write_wrdata(folder / "wakeup_step.txt", t, vout, pg, ss_rel, np.zeros_like(t))
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "does not start")


def test_wakeup_step_without_its_column_fails(folder, capsys):
    t = uneven_time(15 * US, step=10e-9)
    write_wrdata(folder / "wakeup_step.txt", t, *wakeup_waves(t))
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "columns")


def test_wakeup_with_both_files_fails(folder, capsys):
    t = step_time(15 * US)
    write_wrdata(folder / "wakeup_step.txt", t, *wakeup_with_step(t))
    write_wrdata(folder / "wakeup.txt", t, *wakeup_waves(t))
    fails(wakeup, ["--release-us", "2", "--vaon", "1.6"], capsys, "unclear")


# SYSTEM

PLATEAUS = "10:20,20:30,30:40,40:50"


def system_waves(t, errors=(0.010, -0.030, 0.0, 0.005)):
    vout = np.full_like(t, 1.8)
    vout[t < 3 * US] = 2.5 * t[t < 3 * US] / (3 * US)
    # Each load edge starts at a plateau's end and vout answers 0.1 us later.
    for index, error in enumerate(errors):
        start = (10.1 + 10 * index) * US
        vout[(t >= start) & (t < start + 10 * US)] += error
        vout[(t >= start) & (t < start + 2 * US)] += 0.05
    vout[(t > 35 * US) & (t < 35.2 * US)] = 1.95

    pg = np.full_like(t, 1.6)
    pg[t < 2 * US] = 0
    pg[(t > 3 * US) & (t < 4 * US)] = 0
    pg[(t > 25 * US) & (t < 25.5 * US)] = 0

    cmp = np.full_like(t, 1.6)
    cmp[t < 1.5 * US] = 0
    cmp[(t > 25.2 * US) & (t < 25.8 * US)] = 0
    return vout, pg, cmp


def test_system_known_answer(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *system_waves(t))
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40", "--after-us", "5"], capsys)
    assert values["vout_err_pct"] == pytest.approx(100 * 0.030 / 1.8, rel=1e-3)
    assert values["pg_drops"] == 1
    assert values["vout_max"] == pytest.approx(1.95, abs=1e-6)
    assert values["cmp_edges"] == 3
    assert values["release_return_us"] == pytest.approx(2.1, abs=0.03)


@pytest.mark.parametrize("errors", [(0.010, -0.030, 0.0, 0.005), (0.005, 0.0, -0.030, 0.010), (-0.030, 0.010, 0.0, 0.005)])
def test_system_worst_plateau_in_any_order(folder, capsys, errors):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *system_waves(t, errors))
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40", "--after-us", "5"], capsys)
    assert values["vout_err_pct"] == pytest.approx(100 * 0.030 / 1.8, rel=1e-3)


def test_system_pg_from_first_plateau_by_default(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    vout, pg, cmp = system_waves(t)
    pg[(t > 8 * US) & (t < 9 * US)] = 0
    write_wrdata(folder / "system.txt", t, vout, pg, cmp)
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"], capsys)
    assert values["pg_drops"] == 1
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40", "--after-us", "5"], capsys)
    assert values["pg_drops"] == 2


def test_system_pg_low_when_it_must_be_high_fails(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    vout, pg, cmp = system_waves(t)
    pg[t < 12 * US] = 0
    write_wrdata(folder / "system.txt", t, vout, pg, cmp)
    fails(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"], capsys, "pg is low")


def test_system_bad_plateau_fails(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *system_waves(t))
    fails(system, ["--vaon", "1.6", "--plateaus", "10:20,30:25", "--release-us", "15"], capsys, "ends before")
    fails(system, ["--vaon", "1.6", "--plateaus", "10:20,40:60", "--release-us", "45"], capsys, "outside the data")


def release_waves(t, excursions):
    """System waves with a flat last plateau and vout excursions (start, stop, peak) after the 40 us release."""
    vout, pg, cmp = system_waves(t)
    vout[t >= 40 * US] = 1.8
    for start, stop, peak in excursions:
        inside = (t >= start) & (t < stop)
        vout[inside] = peak
    return vout, pg, cmp


def test_system_release_return_exponential(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    vout, pg, cmp = system_waves(t)
    later = t >= 40.1 * US
    vout[later] = 1.8 + 0.15 * np.exp(-(t[later] - 40.1 * US) / (0.5 * US))
    write_wrdata(folder / "system.txt", t, vout, pg, cmp)
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"], capsys)
    assert values["release_return_us"] == pytest.approx(0.1 + 0.5 * math.log(0.15 / 0.054), abs=0.005)
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40",
                                  "--return-below", "1.9"], capsys)
    assert values["release_return_us"] == pytest.approx(0.1 + 0.5 * math.log(0.15 / 0.1), abs=0.005)


@pytest.mark.parametrize("peaks", [(1.90, 1.86), (1.86, 1.90)])
def test_system_release_return_waits_for_the_last_excursion(folder, capsys, peaks):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *release_waves(t, [(40.1 * US, 40.5 * US, peaks[0]),
                                                                (43.0 * US, 43.4 * US, peaks[1])]))
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"], capsys)
    assert values["release_return_us"] == pytest.approx(3.4, abs=0.03)


def test_system_release_that_stays_below_returns_at_once(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *release_waves(t, [(40.1 * US, 40.5 * US, 1.85)]))
    values = run_figures(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"], capsys)
    assert values["release_return_us"] == 0


def test_system_release_that_never_returns_fails(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *release_waves(t, [(40.1 * US, 60 * US, 1.87)]))
    fails(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"], capsys, "not below 1.854")


def test_system_release_outside_the_plateaus_fails(folder, capsys):
    t = uneven_time(52 * US, step=20e-9)
    write_wrdata(folder / "system.txt", t, *system_waves(t))
    fails(system, ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "55"], capsys, "outside the data")


# PSRR

def sweep(start=1.3e3, stop=9e6, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def psrr_waves(f, zero=1e6):
    vin = np.full(f.shape, 2.0 + 0.0j)
    vout = vin * 0.05 * (1 + 1j * f / zero)
    gate = vin * 0.95 * np.exp(-1j * f / 1e7)
    return vout, gate, vin


def test_psrr_flat_26_db(folder, capsys):
    f = sweep()
    vout, gate, vin = psrr_waves(f, zero=1e15)
    write_wrdata(folder / "psrr.txt", f, vout, gate, vin)
    values = run_figures(psrr, [], capsys)
    assert values["psrr_100k_db"] == pytest.approx(26.02, abs=0.01)
    assert values["psrr_1m_db"] == pytest.approx(26.02, abs=0.01)
    assert values["gate_ratio_100k"] == pytest.approx(0.95, abs=1e-4)


def test_psrr_interpolated_between_points(folder, capsys):
    f = sweep()
    write_wrdata(folder / "psrr.txt", f, *psrr_waves(f))
    values = run_figures(psrr, [], capsys)
    assert values["psrr_100k_db"] == pytest.approx(26.02 - 10 * math.log10(1.01), abs=0.01)
    assert values["psrr_1m_db"] == pytest.approx(26.02 - 10 * math.log10(2), abs=0.01)


def test_psrr_frequency_outside_sweep_fails(folder, capsys):
    f = sweep(stop=5e5)
    write_wrdata(folder / "psrr.txt", f, *psrr_waves(f))
    fails(psrr, [], capsys, "outside the sweep")


# LOOP

def two_pole(f, gain, pole1, pole2, far=5e8):
    """Two poles that set the phase margin, and a third far above the crossing, so the phase passes
    -180 degrees within a sweep to 1 GHz and a gain margin can be read."""
    s = 2j * np.pi * f
    return gain / (s / (2 * np.pi * pole1) + 1) / (s / (2 * np.pi * pole2) + 1) / (s / (2 * np.pi * far) + 1)


def two_pole_margin(gain, pole1, pole2):
    magnitude = lambda frequency: gain / math.hypot(1, frequency / pole1) / math.hypot(1, frequency / pole2)
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def test_loop_two_pole_margin(folder, capsys):
    f = sweep(start=10, stop=1e9, per_decade=20)
    write_wrdata(folder / "loop_1m.txt", f, two_pole(f, 1000, 1e3, 1e6))
    values = run_figures(loop, [], capsys)
    margin, unity = two_pole_margin(1000, 1e3, 1e6)
    assert 40 < margin < 60
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert values["unity_gain_hz"] == pytest.approx(unity, rel=0.03)


@pytest.mark.parametrize("names", [("loop_0.txt", "loop_10m.txt"), ("loop_10m.txt", "loop_0.txt")])
def test_loop_worst_file_in_either_order(folder, capsys, names):
    f = sweep(start=10, stop=1e9, per_decade=20)
    write_wrdata(folder / names[0], f, two_pole(f, 1000, 1e3, 1e6))
    write_wrdata(folder / names[1], f, two_pole(f, 300, 1e4, 1e8))
    values = run_figures(loop, [], capsys)
    margin, unity = two_pole_margin(1000, 1e3, 1e6)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert values["unity_gain_hz"] == pytest.approx(unity, rel=0.03)
    values = run_figures(loop, ["--files", names[1]], capsys)
    assert values["phase_margin_deg"] == pytest.approx(two_pole_margin(300, 1e4, 1e8)[0], abs=1)


def test_loop_phase_past_180_is_unwrapped(folder, capsys):
    f = sweep(start=10, stop=1e9, per_decade=40)
    s = 2j * np.pi * f / (2 * np.pi * 1e5)
    write_wrdata(folder / "loop_0.txt", f, 10 / (s + 1) ** 3)
    values = run_figures(loop, [], capsys)
    crossing = math.sqrt(10 ** (2 / 3) - 1)
    assert values["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=1)
    assert values["phase_margin_deg"] < 0
    # an unstable loop reads a negative gain margin at its one crossing of -180 degrees
    assert values["gain_margin_db"] == pytest.approx(-20 * math.log10(10 / 8), abs=0.05)


def three_equal_poles(f, gain, pole=1e5):
    return gain / (1j * f / pole + 1) ** 3


def test_loop_gain_margin_three_poles(folder, capsys):
    # -180 degrees where each pole lags 60 degrees, at sqrt(3) times the pole, where |T| = gain / 8
    f = sweep(start=10, stop=1e9, per_decade=40)
    write_wrdata(folder / "loop_0.txt", f, three_equal_poles(f, 4))
    values = run_figures(loop, [], capsys)
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert values["gain_margin_hz"] == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))),
                                                       abs=0.5)


@pytest.mark.parametrize("gains", [(4, 2), (2, 4)])
def test_loop_worst_gain_margin_in_either_order(folder, capsys, gains):
    f = sweep(start=10, stop=1e9, per_decade=40)
    write_wrdata(folder / "loop_0.txt", f, three_equal_poles(f, gains[0]))
    write_wrdata(folder / "loop_1m.txt", f, three_equal_poles(f, gains[1], pole=3e5))
    values = run_figures(loop, [], capsys)
    assert values["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    expected = 1e5 if gains[0] == 4 else 3e5
    assert values["gain_margin_hz"] == pytest.approx(math.sqrt(3) * expected, rel=0.01)


@pytest.mark.parametrize("depths", [(-4, -12), (-12, -4)])
def test_loop_lowest_gain_margin_in_a_file(folder, capsys, depths):
    # the phase passes -180 degrees three times: once above 0 dB, which does not count, then below 0 dB
    # at two depths
    f = sweep(start=10, stop=1e9, per_decade=40)
    decade = np.log10(f)
    decibels = np.interp(decade, [1, 3, 4, 5, 5.5, 6, 6.5, 7, 9], [60, 20, 20, 0, depths[0], depths[0], -20,
                                                                       depths[1], depths[1] - 40])
    phase = np.interp(decade, [1, 2, 3.5, 4.5, 5.25, 5.75, 6.25, 6.75, 7.25, 9],
                      [0, -90, -200, -120, -150, -210, -150, -150, -210, -240])
    write_wrdata(folder / "loop_0.txt", f, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase)))
    values = run_figures(loop, [], capsys)
    assert values["gain_margin_db"] == pytest.approx(4, abs=0.3)
    assert 10 ** 5.4 < values["gain_margin_hz"] < 10 ** 7.1


def test_loop_without_phase_crossing_fails(folder, capsys):
    f = sweep(start=10, stop=1e9, per_decade=20)
    write_wrdata(folder / "loop_0.txt", f, two_pole(f, 1000, 1e3, 1e6, far=1e15))
    fails(loop, [], capsys, "no gain margin")


@pytest.mark.parametrize("phases", [(-100, -150), (-150, -100)])
def test_loop_worst_crossing_in_a_file(folder, capsys, phases):
    f = sweep(start=10, stop=1e9, per_decade=20)
    decade = np.log10(f)
    decibels = np.interp(decade, [1, 4, 5, 6, 7, 9], [40, -10, 10, 10, -20, -60])
    phase = np.interp(decade, [1, 3, 3.8, 4.5, 5, 6, 8, 9], [0, phases[0], phases[0], -90, -90, phases[1], phases[1],
                                                           -200])
    write_wrdata(folder / "loop_0.txt", f, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase)))
    values = run_figures(loop, [], capsys)
    assert values["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    expected = 10 ** 3.4 if phases[0] == -150 else 10 ** (6 + 1 / 3)
    assert values["unity_gain_hz"] == pytest.approx(expected, rel=0.01)


def test_loop_inverted_sign_fails(folder, capsys):
    f = sweep(start=10, stop=1e9, per_decade=20)
    write_wrdata(folder / "loop_0.txt", f, -two_pole(f, 1000, 1e3, 1e6))
    fails(loop, [], capsys, "not negative feedback")


def test_loop_low_dc_gain_fails(folder, capsys):
    f = sweep(start=10, stop=1e9, per_decade=20)
    write_wrdata(folder / "loop_0.txt", f, two_pole(f, 1000, 1e3, 1e6))
    write_wrdata(folder / "loop_10m.txt", f, two_pole(f, 0.5, 1e3, 1e6))
    fails(loop, [], capsys, "not above 0 dB")


def test_loop_no_crossing_fails(folder, capsys):
    f = sweep(start=10, stop=1e5, per_decade=20)
    write_wrdata(folder / "loop_0.txt", f, two_pole(f, 1000, 1e3, 1e6))
    fails(loop, [], capsys, "never crosses")


def test_loop_no_files_fails(folder, capsys):
    fails(loop, [], capsys, "matches")


# OTA

def tail_current(x, quiescent=5e-6, mirror=0.9, width=0.05):
    return -quiescent / (1 - mirror * np.tanh(x / width) ** 2)


def test_ota_boost(folder, capsys):
    x = (np.linspace(-0.5, 0.6, 1101) + 0.00037)[::-1]
    tail = tail_current(x) * (1 + 0.2 * np.clip(x / 0.6, 0, 1))
    write_wrdata(folder / "ota.txt", x, tail)
    values = run_figures(ota, [], capsys)
    assert values["tail_ua"] == pytest.approx(5.0, rel=2e-3)
    assert values["boost"] == pytest.approx(12.0, rel=1e-3)


def test_ota_sweep_without_zero_fails(folder, capsys):
    x = np.linspace(0.01, 0.5, 50)
    write_wrdata(folder / "ota.txt", x, tail_current(x))
    fails(ota, [], capsys, "zero input")


# SENSE RATIO

def pass_sweep(ratio=0.005, count=381):
    """Gate sweep from off to on: pass current rising from 1 nA to 20 mA, a sense copy near the ratio."""
    vsg = np.linspace(0.3, 2.2, count)
    drain = np.logspace(-9, math.log10(20e-3), count)
    return vsg, drain, ratio * drain * (1 + 0.05 * np.sin(7 * vsg))


def test_sense_ratio_known_answer(folder, capsys):
    vsg, drain, copy = pass_sweep()
    write_wrdata(folder / "sense.txt", vsg, drain, copy)
    values = run_figures(sense, [], capsys)
    keep = drain > 10e-6
    assert values["sense_points"] == np.count_nonzero(keep)
    assert values["sense_ratio"] == pytest.approx(np.median(copy[keep] / drain[keep]), rel=1e-5)
    assert values["sense_ratio"] == pytest.approx(0.005, rel=0.06)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_sense_ratio_follows_a_resized_copy(folder, capsys, factor):
    vsg, drain, copy = pass_sweep()
    write_wrdata(folder / "sense.txt", vsg, drain, copy * factor)
    assert run_figures(sense, [], capsys)["sense_ratio"] == pytest.approx(0.005 * factor, rel=0.06)


def test_sense_ratio_skips_the_off_region(folder, capsys):
    # below 10 uA the copy's leakage makes the ratio large, and the median must not see it
    vsg, drain, copy = pass_sweep()
    copy = np.where(drain < 10e-6, 50 * copy, copy)
    write_wrdata(folder / "sense.txt", vsg, drain, copy)
    assert run_figures(sense, [], capsys)["sense_ratio"] == pytest.approx(0.005, rel=0.06)


def test_sense_ratio_of_swapped_columns(folder, capsys):
    vsg, drain, copy = pass_sweep()
    write_wrdata(folder / "sense.txt", vsg, copy, drain)
    assert run_figures(sense, [], capsys)["sense_ratio"] == pytest.approx(200, rel=0.06)


def test_sense_ratio_with_the_pass_device_off_fails(folder, capsys):
    vsg, drain, copy = pass_sweep()
    write_wrdata(folder / "sense.txt", vsg, drain * 1e-4, copy * 1e-4)
    fails(sense, [], capsys, "fewer than")


# DAMAGED INPUT

def valid_files(module, folder):
    t = uneven_time(27 * US, step=20e-9)
    f = sweep(start=10, stop=1e9, per_decade=10)
    if module is load_step:
        write_wrdata(folder / "load_step.txt", t, load_step_wave(t))
        return "load_step.txt", ["--step-us", "5"]
    if module is wakeup:
        write_wrdata(folder / "wakeup.txt", t, *wakeup_waves(t))
        return "wakeup.txt", ["--release-us", "2", "--vaon", "1.6"]
    if module is system:
        t = uneven_time(52 * US, step=20e-9)
        write_wrdata(folder / "system.txt", t, *system_waves(t))
        return "system.txt", ["--vaon", "1.6", "--plateaus", PLATEAUS, "--release-us", "40"]
    if module is psrr:
        write_wrdata(folder / "psrr.txt", f, *psrr_waves(f))
        return "psrr.txt", []
    if module is loop:
        write_wrdata(folder / "loop_0.txt", f, two_pole(f, 1000, 1e3, 1e6))
        return "loop_0.txt", []
    if module is sense:
        vsg, drain, copy = pass_sweep()
        write_wrdata(folder / "sense.txt", vsg, drain, copy)
        return "sense.txt", []
    x = np.linspace(-0.4, 0.4, 161)
    write_wrdata(folder / "ota.txt", x, tail_current(x))
    return "ota.txt", []


MODULES = [load_step, wakeup, system, psrr, loop, ota, sense]


def damage(path, how):
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    words = lines[middle].split()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "truncated row":
        path.write_text("".join(lines[:-1]) + " " + "  ".join(lines[-1].split()[:-1]) + "\n")
    elif how == "garbled number":
        words[-1] = words[-1].replace("e", "x", 1)
    elif how == "nan":
        words[-1] = "nan"
    elif how == "missing column":
        lines = [" " + "  ".join(line.split()[:-2]) + " \n" for line in lines]
    if how in ("garbled number", "nan"):
        lines[middle] = " " + "  ".join(words) + " \n"
    if how in ("garbled number", "nan", "missing column"):
        path.write_text("".join(lines))


@pytest.mark.parametrize("how", ["missing", "empty", "truncated row", "garbled number", "nan", "missing column"])
@pytest.mark.parametrize("module", MODULES, ids=lambda module: module.__name__.split(".")[-1])
def test_damaged_input_fails(folder, capsys, module, how):
    name, argv = valid_files(module, folder)
    assert module.main(argv) == 0
    capsys.readouterr()
    damage(folder / name, how)
    fails(module, argv, capsys)


@pytest.mark.parametrize("module", MODULES, ids=lambda module: module.__name__.split(".")[-1])
def test_command_line(folder, module):
    name, argv = valid_files(module, folder)
    done = subprocess.run([sys.executable, "-m", module.__name__, *argv], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert all(" = " in line for line in done.stdout.splitlines())

    (folder / name).write_text("")
    done = subprocess.run([sys.executable, "-m", module.__name__, *argv], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert done.stdout == ""
    assert "rows of data" in done.stderr


def test_missing_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails(psrr, [], capsys, "SIGNOFF_DIR")


def test_reader_checks_repeated_x(tmp_path):
    path = tmp_path / "two.txt"
    write_wrdata(path, np.arange(5.0), np.ones(5), np.zeros(5))
    text = path.read_text().replace("2.00000000e+00  0.0", "2.50000000e+00  0.0", 1)
    path.write_text(text)
    with pytest.raises(waveform.MeasureError, match="x column"):
        waveform.read(path, 2)


# LINE STEP

def line_step_waves(t, taus=(1 * US, 2 * US), bottom=3.0, top=5.5):
    """vin from 3.0 to 5.5 V at 1 V/us from 10 us and back from 24.5 us; vout returns from each edge's
    end as an exponential, 20 mV above 1.80 V after the rise and 50 mV below 1.79 V after the fall."""
    vin = np.interp(t, [0, 10 * US, 12.5 * US, 24.5 * US, 27 * US, 1], [bottom, bottom, top, top, bottom, bottom])
    vout = np.full_like(t, 1.80)
    up = (t >= 12.5 * US) & (t < 24.5 * US)
    vout[up] += 0.020 * np.exp(-(t[up] - 12.5 * US) / taus[0])
    down = t >= 27 * US
    vout[down] = 1.79 - 0.050 * np.exp(-(t[down] - 27 * US) / taus[1])
    pg = np.full_like(t, 1.6)
    pg[t < 5 * US] = 0
    pg[(t > 28 * US) & (t < 28.5 * US)] = 0
    bok = np.full_like(t, 1.6)
    bok[t < 3 * US] = 0
    return vout, vin, pg, bok


def test_line_step_known_answer(folder, capsys):
    t = uneven_time(40 * US, step=20e-9)
    write_wrdata(folder / "line_step.txt", t, *line_step_waves(t))
    values = run_figures(line_step, ["--vaon", "1.6"], capsys)
    assert values["return_us"] == pytest.approx(2 * math.log(5), abs=0.05)
    assert values["pg_drops"] == 1
    assert values["bok_drops"] == 0


@pytest.mark.parametrize("taus, expected", [((1 * US, 2 * US), 2 * math.log(5)), ((2 * US, 0.5 * US), 2 * math.log(2))])
def test_line_step_slower_edge_in_either_order(folder, capsys, taus, expected):
    t = uneven_time(40 * US, step=20e-9)
    write_wrdata(folder / "line_step.txt", t, *line_step_waves(t, taus))
    assert run_figures(line_step, ["--vaon", "1.6"], capsys)["return_us"] == pytest.approx(expected, abs=0.05)


def test_line_step_from_a_high_supply(folder, capsys):
    t = uneven_time(40 * US, step=20e-9)
    vout, vin, pg, bok = line_step_waves(t)
    write_wrdata(folder / "line_step.txt", t, vout, 8.5 - vin, pg, bok)
    assert run_figures(line_step, ["--vaon", "1.6"], capsys)["return_us"] == pytest.approx(2 * math.log(5), abs=0.05)


def test_line_step_band_from_the_command_line(folder, capsys):
    t = uneven_time(40 * US, step=20e-9)
    write_wrdata(folder / "line_step.txt", t, *line_step_waves(t))
    values = run_figures(line_step, ["--vaon", "1.6", "--band-mv", "5"], capsys)
    assert values["return_us"] == pytest.approx(2 * math.log(10), abs=0.05)


def test_line_step_ringing_to_the_end_fails(folder, capsys):
    t = uneven_time(40 * US, step=20e-9)
    vout, vin, pg, bok = line_step_waves(t)
    vout += np.where(t > 27 * US, 0.02 * np.sin(2 * np.pi * 2e6 * t), 0)
    write_wrdata(folder / "line_step.txt", t, vout, vin, pg, bok)
    fails(line_step, ["--vaon", "1.6"], capsys, "does not settle")


def test_line_step_without_the_return_edge_fails(folder, capsys):
    t = uneven_time(24 * US, step=20e-9)
    write_wrdata(folder / "line_step.txt", t, *line_step_waves(t))
    fails(line_step, ["--vaon", "1.6"], capsys, "and back")


def test_line_step_pg_low_before_the_edge_fails(folder, capsys):
    t = uneven_time(40 * US, step=20e-9)
    vout, vin, pg, bok = line_step_waves(t)
    pg[t < 11 * US] = 0
    write_wrdata(folder / "line_step.txt", t, vout, vin, pg, bok)
    fails(line_step, ["--vaon", "1.6"], capsys, "pg is low")


def test_line_step_missing_column_fails(folder, capsys):
    t = uneven_time(40 * US, step=20e-9)
    write_wrdata(folder / "line_step.txt", t, *line_step_waves(t)[:3])
    fails(line_step, ["--vaon", "1.6"], capsys, "not 8")


# BROWN-OUT

def brownout_waves(t, peak=1.85):
    """vin from 3.3 V down to 2.4 V and back, bok low from 12 to 20 us, pg low from 12.5 to 30 us,
    and a soft start from 21 us with a 0.2 us peak at 30 us."""
    vin = np.interp(t, [0, 10 * US, 11 * US, 18 * US, 19 * US, 1], [3.3, 3.3, 2.4, 2.4, 3.3, 3.3])
    bok = np.where((t > 12 * US) & (t < 20 * US), 0.0, 1.6)
    bok[t < 3 * US] = 0
    pg = np.where((t > 12.5 * US) & (t < 30 * US), 0.0, 1.6)
    pg[t < 5 * US] = 0
    vout = np.full_like(t, 1.8)
    fallen = (t > 12.5 * US) & (t < 21 * US)
    vout[fallen] = 1.8 * np.exp(-(t[fallen] - 12.5 * US) / (1 * US))
    rise = t >= 21 * US
    vout[rise] = 1.8 * (1 - np.exp(-(t[rise] - 21 * US) / (1 * US)))
    vout[(t > 30 * US) & (t < 30.2 * US)] = peak
    return vout, vin, pg, bok


def test_brownout_known_answer(folder, capsys):
    t = uneven_time(45 * US, step=20e-9)
    write_wrdata(folder / "brownout.txt", t, *brownout_waves(t))
    values = run_figures(brownout, ["--vaon", "1.6"], capsys)
    assert values["bok_drops"] == 1
    assert values["pg_drops"] == 1
    assert values["pg_return_us"] == pytest.approx(10.0, abs=0.03)
    assert values["vout_peak"] == pytest.approx(1.85, abs=0.01)
    assert values["vout_floor"] < 0.01


@pytest.mark.parametrize("peak", [1.82, 1.95])
def test_brownout_peak_follows_the_soft_start(folder, capsys, peak):
    t = uneven_time(45 * US, step=20e-9)
    write_wrdata(folder / "brownout.txt", t, *brownout_waves(t, peak))
    assert run_figures(brownout, ["--vaon", "1.6"], capsys)["vout_peak"] == pytest.approx(peak, abs=0.01)


def test_brownout_pg_that_stays_low_fails(folder, capsys):
    t = uneven_time(45 * US, step=20e-9)
    vout, vin, pg, bok = brownout_waves(t)
    pg[t > 12.5 * US] = 0
    write_wrdata(folder / "brownout.txt", t, vout, vin, pg, bok)
    fails(brownout, ["--vaon", "1.6"], capsys, "pg is low at the end")


def test_brownout_bok_that_never_falls_fails(folder, capsys):
    t = uneven_time(45 * US, step=20e-9)
    vout, vin, pg, bok = brownout_waves(t)
    bok[t > 5 * US] = 1.6
    write_wrdata(folder / "brownout.txt", t, vout, vin, pg, bok)
    fails(brownout, ["--vaon", "1.6"], capsys, "bok never falls")


def test_brownout_garbled_file_fails(folder, capsys):
    t = uneven_time(45 * US, step=20e-9)
    write_wrdata(folder / "brownout.txt", t, *brownout_waves(t))
    text = (folder / "brownout.txt").read_text().replace("e-06", "e-0x6", 1)
    (folder / "brownout.txt").write_text(text)
    fails(brownout, ["--vaon", "1.6"], capsys, "garbled")
