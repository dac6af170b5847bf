import numpy as np
import pytest

from measure import short
from helpers import fails, figures, write_wrdata

US = 1e-6
MA = 1e-3
START, END = 3 * US, 23 * US
EDGE = 1e-9
SHORT_ARGS = ["--start-us", "3", "--end-us", "23", "--vaon", "1.8"]
OVERLOAD_ARGS = ["--file", "overload.txt", "--pg", "--start-us", "3", "--end-us", "23", "--vaon", "1.8"]


def uneven_time(stop, step=5e-9, seed=3, breakpoints=(START, END)):
    """Uneven steps, as a transient takes, with a point at each switch edge's ends as ngspice puts there."""
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    edges = [time + offset for time in breakpoints for offset in (0, EDGE)]
    return np.unique(np.concatenate((t[t <= stop], edges)))


def triangle(t, centre, half_width, height):
    return height * np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def plateau(t, centre, half_width, height):
    """A trapezoid, flat over the middle half of its base, so that a sample lands on its top."""
    return height * np.clip(2 * (1 - np.abs(t - centre) / half_width), 0, 1)


def short_waves(t, bumps=((3 * US, 0.15), (12 * US, 0.08)), dips=((8 * US, -3 * MA), (16 * US, 3 * MA))):
    """vout, supply current and lim of a limited short from START to END.

    The current rests at 50 uA, peaks at 500 mA 0.5 us into the short, then holds 25 mA
    with two equal and opposite excursions. vout returns with a 0.3 us time constant
    plus a triangular overshoot for each bump (time after the release, height)."""
    closed = np.clip((t - START) / EDGE, 0, 1) - np.clip((t - END) / EDGE, 0, 1)
    current = 50e-6 + closed * (25 * MA - 50e-6) + triangle(t, START + 0.5 * US, 0.5 * US, 475 * MA)
    for centre, height in dips:
        current += plateau(t, centre + START, 0.4 * US, height)

    after = np.clip(t - END, 0, None)
    vout = np.where(t < END, 1.8 - closed * 1.79, 1.8 - 1.79 * np.exp(-after / (0.3 * US)))
    for centre, height in bumps:
        vout += triangle(t, END + centre, 1 * US, height)

    lim = np.where((t >= START + 0.3 * US) & (t < END + 0.5 * US), 1.8, 0.0)
    return vout, current, lim


def overload_pg(t, fall=START + 2 * US, rise=END + 3 * US):
    return np.where((t >= fall) & (t < rise), 0.0, 1.8)


def run(argv, capsys):
    status = short.main(argv)
    return status, figures(capsys.readouterr().out)


# KNOWN ANSWER

def test_short_known_answer(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t))
    status, values = run(SHORT_ARGS, capsys)
    assert status == 0
    assert values["current_peak"] == pytest.approx(500, abs=2)
    assert values["current_min"] == pytest.approx(22, abs=0.05)
    assert values["current_max"] == pytest.approx(28, abs=0.05)
    assert values["ripple_pct"] == pytest.approx(24, abs=0.1)
    assert values["vout_mean"] == pytest.approx(0.01, abs=1e-6)
    # the late 80 mV bump leaves the 36 mV band 0.55 us after its top
    assert values["return_us"] == pytest.approx(12.55, abs=0.02)
    assert values["return_peak"] == pytest.approx(1.95, abs=0.002)
    assert values["lim_high"] == 1
    assert values["lim_low"] == 1


def test_short_times_from_the_command_line(folder, capsys):
    t = uneven_time(43.1 * US, breakpoints=(START + 2 * US, END + 2 * US))
    shifted = np.clip(t - 2 * US, 0, None)
    write_wrdata(folder / "short.txt", t, *short_waves(shifted))
    status, values = run(["--start-us", "5", "--end-us", "25", "--after-us", "18", "--vaon", "1.8"], capsys)
    assert status == 0
    assert values["current_peak"] == pytest.approx(500, abs=2)
    assert values["return_us"] == pytest.approx(12.55, abs=0.02)


def test_short_vaon_from_the_environment(folder, capsys, monkeypatch):
    t = uneven_time(43.1 * US)
    vout, current, lim = short_waves(t)
    write_wrdata(folder / "short.txt", t, vout, current, lim * 1.6 / 1.8)
    monkeypatch.setenv("SIGNOFF_VAON", "1.6")
    status, values = run(SHORT_ARGS[:4], capsys)
    assert status == 0
    assert values["lim_high"] == 1


# WORST IN EITHER ORDER

@pytest.mark.parametrize("dips", [((8 * US, -3 * MA), (16 * US, 3 * MA)), ((8 * US, 3 * MA), (16 * US, -3 * MA))])
def test_short_current_extremes_in_either_order(folder, capsys, dips):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t, dips=dips))
    values = run(SHORT_ARGS, capsys)[1]
    assert values["current_min"] == pytest.approx(22, abs=0.05)
    assert values["current_max"] == pytest.approx(28, abs=0.05)


@pytest.mark.parametrize("dips, expected", [
    (((2.5 * US, 4 * MA), (16 * US, 1 * MA)), 4 / (25 + 3 / 18) * 100),
    (((2.5 * US, 1 * MA), (19 * US, 4 * MA)), 4 / (25 + 3 / 18) * 100),
    (((2.5 * US, -1 * MA), (19 * US, -2 * MA)), 2 / (25 - 1.8 / 18) * 100),
])
def test_short_ripple_peaking_early_or_late(folder, capsys, dips, expected):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t, dips=dips))
    # each excursion holds 0.6 us times its height in an 18 us window
    assert run(SHORT_ARGS, capsys)[1]["ripple_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("bumps, expected", [
    (((3 * US, 0.15), (12 * US, 0.08)), 12.55),
    (((3 * US, 0.08), (12 * US, 0.15)), 12.76),
])
def test_short_return_overshooting_early_or_late(folder, capsys, bumps, expected):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t, bumps=bumps))
    values = run(SHORT_ARGS, capsys)[1]
    assert values["return_peak"] == pytest.approx(1.95, abs=0.002)
    assert values["return_us"] == pytest.approx(expected, abs=0.02)


def test_short_return_without_overshoot(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t, bumps=()))
    values = run(SHORT_ARGS, capsys)[1]
    # 1.79 exp(-x / 0.3 us) reaches the 36 mV band at 0.3 ln(1.79 / 0.036) us
    assert values["return_us"] == pytest.approx(0.3 * np.log(1.79 / 0.036), abs=0.01)
    assert values["return_peak"] == pytest.approx(1.8, abs=1e-4)


# LIM

def test_short_lim_rising_late_is_not_high(folder, capsys):
    t = uneven_time(43.1 * US)
    vout, current, _ = short_waves(t)
    lim = np.where((t >= START + 2.5 * US) & (t < END + 0.5 * US), 1.8, 0.0)
    write_wrdata(folder / "short.txt", t, vout, current, lim)
    values = run(SHORT_ARGS, capsys)[1]
    assert values["lim_high"] == 0
    assert values["lim_low"] == 1


def test_short_lim_dropping_inside_the_short_is_not_high(folder, capsys):
    t = uneven_time(43.1 * US)
    vout, current, lim = short_waves(t)
    lim -= triangle(t, 15 * US, 0.1 * US, 0.5)
    write_wrdata(folder / "short.txt", t, vout, current, lim)
    assert run(SHORT_ARGS, capsys)[1]["lim_high"] == 0


def test_short_lim_high_at_the_end_is_not_low(folder, capsys):
    t = uneven_time(43.1 * US)
    vout, current, lim = short_waves(t)
    lim[t > 42.5 * US] = 0.3
    write_wrdata(folder / "short.txt", t, vout, current, lim)
    values = run(SHORT_ARGS, capsys)[1]
    assert values["lim_high"] == 1
    assert values["lim_low"] == 0


# OVERLOAD WITH PG

def test_overload_pg_return(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "overload.txt", t, *short_waves(t), overload_pg(t))
    status, values = run(OVERLOAD_ARGS, capsys)
    assert status == 0
    assert values["pg_high_end"] == 1
    assert values["pg_return_us"] == pytest.approx(3, abs=0.01)
    assert values["return_us"] == pytest.approx(12.55, abs=0.02)


def test_overload_pg_falling_again_takes_the_last_rise(folder, capsys):
    t = uneven_time(43.1 * US)
    pg = np.minimum(overload_pg(t), overload_pg(t, END + 6 * US, END + 8 * US))
    write_wrdata(folder / "overload.txt", t, *short_waves(t), pg)
    assert run(OVERLOAD_ARGS, capsys)[1]["pg_return_us"] == pytest.approx(8, abs=0.01)


def test_overload_pg_held_high(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "overload.txt", t, *short_waves(t), np.full_like(t, 1.8))
    values = run(OVERLOAD_ARGS, capsys)[1]
    assert values["pg_high_end"] == 1
    assert values["pg_return_us"] == 0


def test_overload_pg_low_at_the_end(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "overload.txt", t, *short_waves(t), overload_pg(t, rise=50 * US))
    status, values = run(OVERLOAD_ARGS, capsys)
    assert status == 1
    assert values["pg_high_end"] == 0
    assert "pg_return_us" not in values
    assert values["return_us"] == pytest.approx(12.55, abs=0.02)


# UNMEASURABLE OR BROKEN INPUT

def test_short_vout_that_never_returns(folder, capsys):
    t = uneven_time(43.1 * US)
    vout, current, lim = short_waves(t)
    vout[t > 40 * US] = 1.7
    write_wrdata(folder / "short.txt", t, vout, current, lim)
    status, values = run(SHORT_ARGS, capsys)
    assert status == 1
    assert "return_us" not in values
    assert values["current_min"] == pytest.approx(22, abs=0.05)


def test_short_missing_file_fails(folder, capsys):
    fails(short, SHORT_ARGS, capsys, "can't read")


def test_short_garbled_file_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t))
    lines = (folder / "short.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (folder / "short.txt").write_text("\n".join(lines) + "\n")
    fails(short, SHORT_ARGS, capsys, "garbled")


def test_short_missing_column_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t)[:2])
    fails(short, SHORT_ARGS, capsys, "not 6")


def test_overload_without_pg_column_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "overload.txt", t, *short_waves(t))
    fails(short, OVERLOAD_ARGS, capsys, "not 8")


def test_short_record_ending_early_fails(folder, capsys):
    t = uneven_time(35 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t))
    fails(short, SHORT_ARGS, capsys, "outside the data")


def test_short_release_before_the_window_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t))
    fails(short, ["--start-us", "3", "--end-us", "4", "--vaon", "1.8"], capsys, "not before the release")


def test_short_current_of_the_wrong_sign_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    vout, current, lim = short_waves(t)
    write_wrdata(folder / "short.txt", t, vout, -current, lim)
    fails(short, SHORT_ARGS, capsys, "did not load vout")


def test_short_that_draws_nothing_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    vout, _, lim = short_waves(t)
    write_wrdata(folder / "short.txt", t, vout, np.full_like(t, 50e-6), lim)
    fails(short, SHORT_ARGS, capsys, "did not load vout")


def test_short_without_vaon_fails(folder, capsys):
    t = uneven_time(43.1 * US)
    write_wrdata(folder / "short.txt", t, *short_waves(t))
    fails(short, SHORT_ARGS[:4], capsys, "SIGNOFF_VAON")
