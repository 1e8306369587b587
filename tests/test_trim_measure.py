import shutil
from pathlib import Path

import numpy
import pytest

from bulrush.measure import trim as measure
from bulrush.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
GAIN = 50.0
STEP = 170e-6


def sweep(offset, codes=measure.CODES, gain=GAIN):
    """Latch-input difference with half high: the threshold of code c is c + 1.5 steps."""
    codes = numpy.asarray(codes, float)
    return codes, gain * (offset - (codes + 1.5) * STEP)


def corner_figures(offset, drift):
    """Figures when the null sweep sees offset and the corner adds drift."""
    codes, difference = sweep(offset)
    code = measure.search_code(codes, difference)
    corner = offset + drift
    trimmed = GAIN * (corner - (code + 2) * STEP)
    return measure.trim_figures(codes, difference, trimmed, GAIN * corner, GAIN)


def test_known_offset_and_drift():
    found = corner_figures(2.3 * STEP, 60e-6)
    assert found["trim_code"] == 0
    assert found["residual_uv"] == pytest.approx(0.3 * 170 + 60, abs=0.01)
    assert found["offset_untrimmed_uv"] == pytest.approx(2.3 * 170 + 60, abs=0.01)


def test_negative_offset_picks_a_negative_code():
    found = corner_figures(-4.7 * STEP, -30e-6)
    assert found["trim_code"] == -7
    assert found["residual_uv"] == pytest.approx(0.3 * 170 - 30, abs=0.01)
    assert found["offset_untrimmed_uv"] == pytest.approx(4.7 * 170 + 30, abs=0.01)


def test_descending_sweep_picks_the_same_code():
    codes, difference = sweep(2.3 * STEP)
    assert measure.search_code(codes[::-1], difference[::-1]) == measure.search_code(codes, difference) == 0
    codes, difference = sweep(-0.6 * STEP)
    assert measure.search_code(codes[::-1], difference[::-1]) == measure.search_code(codes, difference) == -3


def test_offset_beyond_the_range_picks_the_end_code():
    assert measure.search_code(*sweep(19 * STEP)) == 15
    assert measure.search_code(*sweep(-19 * STEP)) == -16


def test_search_ends_on_the_nearest_normal_threshold():
    for offset in numpy.arange(-12.05, 12.0, 0.1):
        code = measure.search_code(*sweep(offset * STEP))
        assert abs(offset - (code + 2)) <= 0.5


def test_search_differs_from_the_half_high_null():
    # 1.2 steps lies 0.3 step from code 0's half-high threshold, but the search ends on -1,
    # whose normal threshold of 1 step is 0.2 step away
    codes, difference = sweep(1.2 * STEP)
    assert numpy.argmin(numpy.abs(difference)) - 16 == 0
    assert measure.search_code(codes, difference) == -1


def test_sweep_that_does_not_fall_fails():
    codes, difference = sweep(STEP)
    difference[20] = difference[18]
    with pytest.raises(MeasureError, match="does not fall"):
        measure.search_code(codes, difference)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.search_code(codes, -difference)


def test_gain_must_be_positive():
    codes, difference = sweep(STEP)
    for gain in (0.0, -GAIN):
        with pytest.raises(MeasureError, match="not positive"):
            measure.trim_figures(codes, difference, 1e-3, 2e-3, gain)
        with pytest.raises(MeasureError, match="not positive"):
            measure.largest_step(codes, difference, gain)


def uneven_sweep(index, size):
    """Steps of one STEP, except the step after position index, which is size steps."""
    steps = numpy.full(len(measure.CODES) - 1, STEP)
    steps[index] = size * STEP
    return measure.CODES.astype(float), -GAIN * numpy.concatenate([[0.0], numpy.cumsum(steps)])


@pytest.mark.parametrize("index", [0, 15, 30])
def test_largest_step_found_anywhere(index):
    codes, difference = uneven_sweep(index, 1.4)
    found = measure.largest_step(codes, difference, GAIN)
    assert found["lsb_uv"] == pytest.approx(1.4 * 170)
    assert found["lsb_min_uv"] == pytest.approx(170)
    reverse = measure.largest_step(codes[::-1], difference[::-1], GAIN)
    assert reverse["lsb_uv"] == pytest.approx(1.4 * 170)


def test_smallest_step_found_at_either_end():
    for index in (0, 30):
        codes, difference = uneven_sweep(index, 0.5)
        found = measure.largest_step(codes, difference, GAIN)
        assert found["lsb_uv"] == pytest.approx(170)
        assert found["lsb_min_uv"] == pytest.approx(85)


def test_step_scales_with_gain():
    codes, difference = uneven_sweep(3, 1.0)
    assert measure.largest_step(codes, difference, 2 * GAIN)["lsb_uv"] == pytest.approx(85)


def test_missing_or_repeated_code_fails():
    codes, difference = sweep(STEP)
    with pytest.raises(MeasureError, match="codes"):
        measure.largest_step(codes[:-1], difference[:-1], GAIN)
    repeated = codes.copy()
    repeated[3] = repeated[4]
    with pytest.raises(MeasureError, match="codes"):
        measure.search_code(repeated, difference)


def test_case_folder():
    found = measure.trim(CASES / "trim_known", 70.0)
    assert found["trim_code"] == 0
    assert found["residual_uv"] == pytest.approx(111, abs=0.01)
    assert found["offset_untrimmed_uv"] == pytest.approx(451, abs=0.01)


def test_corner_temperature_is_checked():
    with pytest.raises(MeasureError, match="not 0 C"):
        measure.trim(CASES / "trim_known", 0.0)


def test_null_sweep_off_27c_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "trim_known", folder)
    table = folder / "sweep_27c.txt"
    table.write_text(table.read_text().replace("2.7000000000e+01", "7.0000000000e+01"))
    with pytest.raises(MeasureError, match="not 27 C"):
        measure.trim(folder, 70.0)


def test_deck_code_must_match_the_null(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "trim_known", folder)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("trim_code = 0.0", "trim_code = 1.0"))
    with pytest.raises(MeasureError, match="not the search's code 0"):
        measure.trim(folder, 70.0)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.trim(CASES / "trim_garbled", 70.0)


def test_missing_table_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "trim_known", folder)
    (folder / "sweep_27c.txt").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        measure.trim(folder, 70.0)


def test_missing_gain_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "trim_known", folder)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("gain_ac", "gain"))
    with pytest.raises(MeasureError, match="gain_ac"):
        measure.trim(folder, 70.0)


def test_command_exits_nonzero_on_a_bad_folder(tmp_path, capsys):
    assert measure.main(["trim", str(tmp_path), "--temp", "70"]) == 1
    assert measure.main(["dac", str(tmp_path)]) == 1
    assert "lsb_uv" not in capsys.readouterr().out


def test_dac_folder(tmp_path):
    codes, difference = uneven_sweep(30, 1.2)
    rows = [" v-sweep vdiff"] + [f"{code:.10e} {value:.10e}" for code, value in zip(codes, difference)]
    (tmp_path / "sweep.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("gain_ac = 5.0e+01\n")
    assert measure.dac(tmp_path)["lsb_uv"] == pytest.approx(1.2 * 170)
    (tmp_path / "sweep.txt").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError, match="codes"):
        measure.dac(tmp_path)


def test_command_prints_figures(capsys):
    assert measure.main(["trim", str(CASES / "trim_known"), "--temp", "70"]) == 0
    printed = capsys.readouterr().out
    assert "residual_uv = 111" in printed
    assert "offset_untrimmed_uv = 451" in printed
