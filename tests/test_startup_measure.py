import numpy
import pytest

from bulrush.measure import startup
from bulrush.measure.wrdata import MeasureError

CASES = "tests/cases"
LIVE = {"detector_tails": 1.96e-6, "vb_stack": 61.6e-9, "stage1": 1.02e-6, "stage2": 1.04e-6,
        "dac_reference": 42.3e-9, "dac_units": 33.9e-9}


def window(step=0.1e-6, end=60e-6):
    return numpy.arange(0, end + step / 2, step)


def write(folder, time, shapes, live=None, supply=None):
    """shapes: {name: transient as a fraction of its live current}; names left out rise with the first one."""
    supply = 1.8 * ramp(numpy.asarray(time), 1e-6) if supply is None else supply
    live = dict(LIVE, **(live or {}))
    first = next(iter(shapes.values()))
    columns = {name: live[name] * numpy.asarray(shapes.get(name, first)) for name in LIVE}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / startup.OPERATING_POINT).write_text(" supply " + " ".join(LIVE) + "\n 1.8 " + " ".join(f"{live[name]:.10e}" for name in LIVE) + "\n")
    rows = "".join(" " + " ".join(f"{value:.10e}" for value in (t, supply[index], *(columns[name][index] for name in LIVE))) + "\n"
                   for index, t in enumerate(time))
    (folder / startup.TRANSIENT).write_text(" time supply " + " ".join(LIVE) + "\n" + rows)
    return folder


def measure_rows(folder):
    return startup.measure(folder)[0]


def ramp(time, end):
    return numpy.clip(time / end, 0, 1)


def test_known_ramp(tmp_path):
    # a linear rise to the live current at 8 us crosses 90% at 7.2 us
    time = window()
    found = measure_rows(write(tmp_path, time, {"stage2": ramp(time, 8e-6)}))
    for name, (target, crossing, settled) in found.items():
        assert settled
        assert target == pytest.approx(0.9 * LIVE[name])
        assert crossing == pytest.approx(7.2e-6, rel=1e-3)


@pytest.mark.parametrize("slow, fast", [("vb_stack", "dac_units"), ("dac_units", "vb_stack")])
def test_last_current_is_picked_in_either_order(tmp_path, slow, fast):
    time = window()
    found = measure_rows(write(tmp_path, time, {fast: ramp(time, 4e-6), slow: ramp(time, 15e-6)}))
    assert startup.last(found) == slow
    assert found[slow][1] == pytest.approx(13.5e-6, rel=1e-3)
    assert found[fast][1] == pytest.approx(3.6e-6, rel=1e-3)


def test_falling_overshoot_is_not_a_crossing(tmp_path):
    # injection lifts the current to 3x, then it settles from above, so the one upward crossing counts
    time = window()
    shape = numpy.interp(time, [0, 1e-6, 3e-6, 6e-6, 60e-6], [0, 3, 3, 1, 1])
    found = measure_rows(write(tmp_path, time, {"detector_tails": shape}))
    assert found["detector_tails"][2]
    assert found["detector_tails"][1] == pytest.approx(0.3e-6, rel=1e-2)


def test_last_crossing_after_collapse():
    found = measure_rows(f"{CASES}/startup_recross")
    base = 7.2e-7
    expected = 8e-6 + 6e-6 * (0.9 * base - 1e-9) / (base - 1e-9)
    assert startup.last(found) == "stage2"
    assert found["stage2"][1] == pytest.approx(expected + 0.5e-6, rel=1e-3)
    assert found["vb_stack"][1] == pytest.approx(expected, rel=1e-3)


def test_dead_line_fails_even_when_others_settle(tmp_path):
    time = window()
    dead = numpy.full_like(time, 0.005)
    dead[0] = 0
    found = measure_rows(write(tmp_path, time, {"stage1": ramp(time, 8e-6), "dac_reference": dead}))
    assert not found["dac_reference"][2]
    assert found["dac_reference"][1] == pytest.approx(60e-6)
    assert startup.last(found) == "dac_reference"


def test_brief_lift_then_collapse_fails(tmp_path):
    time = window()
    shape = numpy.interp(time, [0, 1e-6, 4e-6, 6e-6, 60e-6], [0, 3, 3, 0.001, 0.001])
    found = measure_rows(write(tmp_path, time, {"vb_stack": shape}))
    assert not found["vb_stack"][2]


def test_dead_operating_point_takes_the_window(tmp_path, capsys):
    time = window()
    folder = write(tmp_path, time, {"stage1": ramp(time, 8e-6)}, live={"vb_stack": 3e-12})
    found = measure_rows(folder)
    assert found["vb_stack"] == (None, pytest.approx(60e-6), False)
    assert found["stage1"][2]
    assert startup.last(found) == "vb_stack"
    assert startup.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert "core rests dead" in out
    assert "t_start_us = 60" in out


def test_short_window_fails(tmp_path):
    time = window(end=25e-6)
    with pytest.raises(MeasureError, match="window"):
        measure_rows(write(tmp_path, time, {"stage1": ramp(time, 8e-6)}))


def test_missing_ramp_fails(tmp_path):
    time = window()
    with pytest.raises(MeasureError, match="ramp or dip is missing"):
        measure_rows(write(tmp_path, time, {"stage1": ramp(time, 8e-6)}, supply=numpy.full_like(time, 1.8)))


def test_current_lifted_from_the_start_settles_at_once(tmp_path):
    time = window()
    found = measure_rows(write(tmp_path, time, {"stage1": ramp(time, 8e-6), "dac_reference": numpy.full_like(time, 5.0)}))
    assert found["dac_reference"][2]
    assert found["dac_reference"][1] == 0
    assert startup.last(found) != "dac_reference"


def test_late_window_fails(tmp_path):
    time = window() + 2e-6
    with pytest.raises(MeasureError, match="starts at"):
        measure_rows(write(tmp_path, time, {"stage1": ramp(time, 8e-6)}))


def test_missing_current_fails(tmp_path):
    time = window()
    folder = write(tmp_path, time, {"stage1": ramp(time, 8e-6)})
    table = (folder / startup.TRANSIENT).read_text().replace("dac_units", "dac_unit")
    (folder / startup.TRANSIENT).write_text(table)
    with pytest.raises(MeasureError, match="no column dac_units"):
        measure_rows(folder)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure_rows(f"{CASES}/startup_garbled")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure_rows(tmp_path)


def test_command_fails_without_data(tmp_path, capsys):
    assert startup.main([str(tmp_path)]) == 1
    assert "t_start_us" not in capsys.readouterr().out


def test_command_prints_window_for_dead_line(tmp_path, capsys):
    time = window()
    dead = numpy.where(time > 0, 0.005, 0.0)
    write(tmp_path, time, {"stage1": ramp(time, 8e-6), "vb_stack": dead})
    assert startup.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vb_stack does not stay above" in out
    assert "last to reach 90%: vb_stack" in out
    assert "t_start_us = 60" in out


def test_settling_band_after_overshoot(tmp_path):
    # 3x from 1 to 3 us, then a fall to 1.2x at 6 us and to 1x at 10 us: within 10% from 8 us on
    time = window()
    shape = numpy.interp(time, [0, 1e-6, 3e-6, 6e-6, 10e-6, 60e-6], [0, 3, 3, 1.2, 1, 1])
    _, settling, _ = startup.measure(write(tmp_path, time, {"dac_units": shape, "stage1": ramp(time, 2e-6)}))
    assert settling["dac_units"][0] == pytest.approx(8.0e-6, abs=0.11e-6)
    assert settling["stage1"][0] == pytest.approx(1.8e-6, abs=0.11e-6)


def test_stuck_injection_never_settles(tmp_path):
    time = window()
    shape = numpy.interp(time, [0, 1e-6, 60e-6], [0, 3, 3])
    found, settling, _ = startup.measure(write(tmp_path, time, {"vb_stack": shape}))
    assert found["vb_stack"][2]
    assert not settling["vb_stack"][1]


# dips: 1.8 V, down to the dip level from 5 to 6 us, held until 26 us and back by 27 us
RETURN = 26e-6


def dip_supply(time, level=1.0, back=1.8):
    return numpy.interp(time, [0, 5e-6, 6e-6, RETURN, RETURN + 1e-6], [1.8, 1.8, level, level, back])


def after_dip(time, rise):
    """Live until the dip, 20% through it, and back from 20% to live over rise after the return."""
    back = 0.2 + 0.8 * numpy.clip((time - RETURN) / rise, 0, 1)
    return numpy.where(time < 5e-6, 1.0, numpy.where(time < RETURN, 0.2, back))


def test_known_dip(tmp_path):
    # from 20% to live over 10 us after the return, so 90% is reached 8.75 us after it
    time = window(end=RETURN + 60e-6)
    found, settling, start = startup.measure(write(tmp_path, time, {"vb_stack": after_dip(time, 10e-6)},
                                                   supply=dip_supply(time)))
    assert start == pytest.approx(RETURN)
    for name in LIVE:
        assert found[name][2]
        assert found[name][1] == pytest.approx(8.75e-6, rel=1e-3)
        assert settling[name][0] == pytest.approx(8.75e-6, abs=0.11e-6)


@pytest.mark.parametrize("slow, fast", [("stage1", "detector_tails"), ("detector_tails", "stage1")])
def test_last_current_after_a_dip_in_either_order(tmp_path, slow, fast):
    time = window(end=RETURN + 60e-6)
    found, _, _ = startup.measure(write(tmp_path, time, {fast: after_dip(time, 4e-6), slow: after_dip(time, 24e-6)},
                                        supply=dip_supply(time, level=0.5)))
    assert startup.last(found) == slow
    assert found[slow][1] == pytest.approx(21e-6, rel=1e-3)
    assert found[fast][1] == pytest.approx(3.5e-6, rel=1e-3)


def test_dip_that_never_recovers(tmp_path, capsys):
    time = window(end=RETURN + 60e-6)
    stuck = numpy.where(time < 5e-6, 1.0, 0.2)
    folder = write(tmp_path, time, {"stage1": after_dip(time, 4e-6), "vb_stack": stuck}, supply=dip_supply(time))
    found, settling, _ = startup.measure(folder)
    assert found["vb_stack"][1:] == (pytest.approx(60e-6), False)
    assert not settling["vb_stack"][1]
    assert found["stage1"][2]
    assert startup.main([str(folder)]) == 0
    out = capsys.readouterr().out
    assert "vb_stack does not stay above" in out
    assert "t_start_us = 60" in out


def test_supply_that_never_returns_fails(tmp_path):
    time = window(end=RETURN + 60e-6)
    with pytest.raises(MeasureError, match="never returns"):
        measure_rows(write(tmp_path, time, {"stage1": after_dip(time, 4e-6)}, supply=dip_supply(time, back=1.0)))


def test_shallow_dip_fails(tmp_path):
    time = window(end=RETURN + 60e-6)
    with pytest.raises(MeasureError, match="ramp or dip is missing"):
        measure_rows(write(tmp_path, time, {"stage1": after_dip(time, 4e-6)}, supply=dip_supply(time, level=1.5)))


def test_short_window_after_the_return_fails(tmp_path):
    time = window(end=RETURN + 30e-6)
    with pytest.raises(MeasureError, match="after the supply's return"):
        measure_rows(write(tmp_path, time, {"stage1": after_dip(time, 4e-6)}, supply=dip_supply(time)))
