import numpy
import pytest

from bulrush.measure import startup
from bulrush.measure.wrdata import MeasureError

CASES = "tests/cases"
LIVE = 7.2e-7
TARGET = 0.9 * LIVE


def window(step=0.1e-6, end=60e-6):
    return numpy.arange(0, end + step / 2, step)


def write(folder, time, current, live=LIVE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / startup.OPERATING_POINT).write_text(f" supply bias_current core_gate\n 1.8 {live:.10e} 0.51\n")
    rows = "".join(f" {t:.10e} {i:.10e}\n" for t, i in zip(time, current))
    (folder / startup.TRANSIENT).write_text(" time bias_current\n" + rows)
    return folder


def test_known_ramp(tmp_path):
    # a linear rise to the live current at 8 us crosses 90% at 7.2 us
    time = window()
    current = LIVE * numpy.clip(time / 8e-6, 0, 1)
    target, crossing, settled = startup.measure(write(tmp_path, time, current))
    assert settled
    assert target == pytest.approx(TARGET)
    assert crossing == pytest.approx(7.2e-6, rel=1e-3)


def test_falling_overshoot_is_not_a_crossing(tmp_path):
    # injection lifts the current to 3x, then it settles from above, so the one upward crossing counts
    time = window()
    current = numpy.interp(time, [0, 1e-6, 3e-6, 6e-6, 60e-6], [0, 3 * LIVE, 3 * LIVE, LIVE, LIVE])
    _, crossing, settled = startup.measure(write(tmp_path, time, current))
    assert settled
    assert crossing == pytest.approx(0.3e-6, rel=1e-2)


def test_last_crossing_after_collapse():
    target, crossing, settled = startup.measure(f"{CASES}/startup_recross")
    assert settled
    assert crossing == pytest.approx(8e-6 + 6e-6 * (TARGET - 1e-9) / (LIVE - 1e-9), rel=1e-3)
    assert crossing > 13e-6


def test_dead_core_fails(tmp_path):
    time = window()
    current = numpy.full_like(time, 2e-10)
    current[0] = 0
    _, crossing, settled = startup.measure(write(tmp_path, time, current))
    assert not settled
    assert crossing == pytest.approx(60e-6)


def test_brief_lift_then_collapse_fails(tmp_path):
    time = window()
    current = numpy.interp(time, [0, 1e-6, 4e-6, 6e-6, 60e-6], [0, 3 * LIVE, 3 * LIVE, 1e-9, 1e-9])
    _, crossing, settled = startup.measure(write(tmp_path, time, current))
    assert not settled
    assert crossing > 20e-6


def test_dead_operating_point_fails(tmp_path):
    time = window()
    with pytest.raises(MeasureError, match="core is dead"):
        startup.measure(write(tmp_path, time, LIVE * numpy.clip(time / 8e-6, 0, 1), live=3e-10))


def test_short_window_fails(tmp_path):
    time = window(end=25e-6)
    with pytest.raises(MeasureError, match="window"):
        startup.measure(write(tmp_path, time, LIVE * numpy.clip(time / 8e-6, 0, 1)))


def test_missing_ramp_fails(tmp_path):
    time = window()
    with pytest.raises(MeasureError, match="ramp"):
        startup.measure(write(tmp_path, time, numpy.full_like(time, LIVE)))


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        startup.measure(f"{CASES}/startup_garbled")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        startup.measure(tmp_path)


def test_command_fails_without_data(tmp_path, capsys):
    assert startup.main([str(tmp_path)]) == 1
    assert "t_start_us" not in capsys.readouterr().out


def test_command_prints_window_for_dead_core(tmp_path, capsys):
    time = window()
    write(tmp_path, time, numpy.where(time > 0, 2e-10, 0.0))
    assert startup.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "does not stay above" in out
    assert "t_start_us = 60" in out
