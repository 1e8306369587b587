from pathlib import Path

import pytest

from bulrush.measure import latch as measure
from bulrush.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"


def log(**changes):
    values = {"offset_mv": -5.26, "t_decide_1mv_ns": 0.71, "first_decision": 1.0, "swing_minus_mv": -1.0,
              "swing_plus_mv": 1.0, "i_latch_ua": 0.16, "undecided_trials": 0.0}
    return values | changes


def test_offset_referred_to_the_detector_output():
    found = measure.latch_figures(log())
    assert found["offset_mv"] == pytest.approx(-5.26)
    assert found["offset_det_uv"] == pytest.approx(-5.26e-3 / measure.NOMINAL_GAIN * 1e6)
    assert found["offset_det_uv"] == pytest.approx(-100, abs=0.1)
    assert found["t_decide_1mv_ns"] == pytest.approx(0.71)


def test_first_decision_must_be_one():
    with pytest.raises(MeasureError, match="first decision"):
        measure.latch_figures(log(first_decision=0.0))


@pytest.mark.parametrize("name, value", [("swing_minus_mv", 1.0), ("swing_plus_mv", -1.0), ("swing_plus_mv", 2.0),
                                         ("swing_minus_mv", -0.5)])
def test_swing_of_one_millivolt_either_side(name, value):
    with pytest.raises(MeasureError, match="from the flip"):
        measure.latch_figures(log(**{name: value}))


def test_undecided_trial_fails():
    with pytest.raises(MeasureError, match="between the rails"):
        measure.latch_figures(log(undecided_trials=1.0))


def test_decision_time_must_be_positive():
    with pytest.raises(MeasureError, match="not positive"):
        measure.latch_figures(log(t_decide_1mv_ns=-3.0))


def test_case_folder():
    found = measure.latch(CASES / "latch_known")
    assert found["offset_mv"] == pytest.approx(-0.41119, abs=1e-5)
    assert found["offset_det_uv"] == pytest.approx(-0.41119 / 52.6 * 1e3, abs=1e-3)
    assert found["t_decide_1mv_ns"] == pytest.approx(3.478)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(MeasureError, match="t_decide_1mv_ns"):
        measure.latch(tmp_path)
    assert measure.main([str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    text = (CASES / "latch_known" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("t_decide_1mv_ns = ", "t_decide_1mv_ns = x"))
    with pytest.raises(MeasureError, match="not a number"):
        measure.latch(tmp_path)
