from pathlib import Path

import pytest

from bulrush.measure.wrdata import MeasureError
from bulrush.model import levels
from bulrush.model.levels import Point

CASES = Path(__file__).parent / "cases"
NOISE = 100.0


def point(level, errors, one_uv, zero_uv, dbm=-42.0, bits=1000):
    return Point(dbm, 2.44e9, level, errors, bits, errors, bits // 2, one_uv, zero_uv)


# printed lines

def test_point_lines_are_read_in_order():
    output = ("null_code = -2\n"
              "ber_point -42.000 2.440000e+09 2 25 10000 18 5012 298.267 322.116\n"
              "ber_point -41.000 2.440000e+09 3 0 1000 0 489 316.900 -12.500\n")
    found = levels.points(output)
    assert found == [Point(-42.0, 2.44e9, 2, 25, 10000, 18, 5012, 298.267, 322.116),
                     Point(-41.0, 2.44e9, 3, 0, 1000, 0, 489, 316.9, -12.5)]
    assert found[0].rate == pytest.approx(0.0025)


def test_garbled_or_missing_points_fail():
    with pytest.raises(MeasureError, match="no bit error counts"):
        levels.points("ber_point -42.000 2.44e9 eighty 1000\n")
    with pytest.raises(MeasureError, match="garbled"):
        levels.points("ber_point -42.000 2.44e9 2 25 10000 18 5012 nan1 322.1\n")
    with pytest.raises(MeasureError, match="do not add up"):
        levels.points("ber_point -42.000 2.44e9 2 25 10000 30 5012 298.2 322.1\n")
    with pytest.raises(MeasureError, match="no '1' or no '0'"):
        levels.points("ber_point -42.000 2.44e9 2 0 1000 0 1000 298.2 1000000000.0\n")


def test_margins_are_in_sigma_of_the_noise():
    assert levels.margins(point(2, 0, 310.0, -45.0), NOISE) == pytest.approx((3.1, -0.45))
    with pytest.raises(MeasureError, match="not positive"):
        levels.margins(point(2, 0, 310.0, 45.0), 0.0)


def test_target_is_half_the_rate_a_side():
    # a '1' and a '0' sample each at 3.29 sigma err 5e-4 of the time
    assert levels.TARGET_SIGMA == pytest.approx(3.2905, abs=1e-3)


def test_power_short_follows_the_opening():
    assert levels.power_short_db(levels.TARGET_SIGMA) == pytest.approx(3.0103, abs=1e-4)
    assert levels.power_short_db(2 * levels.TARGET_SIGMA / 1.1) == pytest.approx(0.4139, abs=1e-4)
    assert levels.power_short_db(8.0) == 0.0
    with pytest.raises(MeasureError, match="no level slices"):
        levels.power_short_db(-0.5)


# the level for a power

def test_fewest_errors_chosen_in_either_order():
    candidates = [point(1, 52, 460, 160), point(2, 24, 300, 320), point(3, 80, 140, 480)]
    assert levels.choose(candidates, NOISE)[0].level == 2
    assert levels.choose(candidates[::-1], NOISE)[0].level == 2


def test_equal_counts_go_to_the_larger_smaller_margin_in_either_order():
    candidates = [point(2, 0, 900, 330), point(3, 0, 740, 490), point(4, 0, 580, 650)]
    assert levels.choose(candidates, NOISE)[0].level == 4
    assert levels.choose(candidates[::-1], NOISE)[0].level == 4
    candidates = [point(2, 0, 900, 330), point(3, 0, 640, 590), point(4, 0, 480, 750)]
    assert levels.choose(candidates, NOISE)[0].level == 3
    assert levels.choose(candidates[::-1], NOISE)[0].level == 3


def test_choice_leaning_past_the_levels_tried_is_flagged():
    assert levels.choose([point(1, 5, 150, 500), point(2, 9, 900, 330)], NOISE) == (point(1, 5, 150, 500), True)
    assert levels.choose([point(1, 5, 500, 150), point(2, 0, 900, 330)], NOISE) == (point(2, 0, 900, 330), True)
    assert levels.choose([point(1, 5, 300, 150), point(2, 0, 300, 330)], NOISE) == (point(2, 0, 300, 330), False)
    assert levels.choose([point(1, 0, 500, 150), point(2, 5, 300, 330)], NOISE) == (point(1, 0, 500, 150), False)


def test_mixed_or_repeated_candidates_fail():
    with pytest.raises(MeasureError, match="not at one power"):
        levels.choose([point(1, 5, 500, 150), point(2, 0, 300, 330, dbm=-41.0)], NOISE)
    with pytest.raises(MeasureError, match="stands twice"):
        levels.choose([point(2, 5, 500, 150), point(2, 0, 300, 330)], NOISE)
    with pytest.raises(MeasureError, match="no slicing level"):
        levels.choose([], NOISE)


# the range that a level serves

def test_lowest_held_power_in_either_order():
    rates = [(-46.0, 0.5), (-45.0, 0.002), (-44.0, 0.0), (-43.0, 0.001), (-42.0, 0.0)]
    assert levels.lowest_held(rates) == -44.0
    assert levels.lowest_held(rates[::-1]) == -44.0


def test_a_miss_above_cuts_the_range():
    assert levels.lowest_held([(-44.0, 0.0), (-43.0, 0.003), (-42.0, 0.0)]) == -42.0
    assert levels.lowest_held([(-44.0, 0.0), (-43.0, 0.0), (-42.0, 0.01)]) is None
    with pytest.raises(MeasureError, match="stands twice"):
        levels.lowest_held([(-44.0, 0.0), (-44.0, 0.0)])


# the table and its generator

def test_written_table_reads_back(tmp_path):
    rows = [point(2, 3, 310.0, 320.0, dbm=-43.0), point(2, 0, 450.0, 320.0)]
    levels.write(tmp_path / "slicing_levels.csv", rows, NOISE, "test")
    read = levels.read(tmp_path / "slicing_levels.csv")
    assert [(row["power_dbm"], row["slice_level"], row["bit_error_rate"]) for row in read] == [(-43.0, 2, 0.003), (-42.0, 2, 0.0)]
    assert read[0]["margin_one_sigma"] == pytest.approx(3.1)


def test_generated_rst_from_the_known_run(tmp_path):
    out = tmp_path / "levels.rst"
    assert levels.main([str(CASES / "levels_known"), str(out), "test run"]) == 0
    text = out.read_text()
    assert text.startswith(".. generated by python3 -m bulrush.model.levels")
    assert "Bit error rate of the model at tt, 1000 bits a point" in text
    lines = [line.strip() for line in text.splitlines()]
    held = lines.index("* - At most 0.001 from")
    assert lines[held + 1:held + 3] == ["- -43 dBm", "- -42 dBm"]
    row = lines.index("* - -44")
    assert lines[row + 1:row + 3] == ["- 0.012", "- 0.4"]


def test_garbled_or_missing_run_fails(tmp_path):
    assert levels.main([str(CASES / "levels_garbled"), str(tmp_path / "levels.rst")]) == 1
    assert levels.main([str(tmp_path), str(tmp_path / "levels.rst")]) == 1
    assert not (tmp_path / "levels.rst").exists()
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    assert levels.main([str(tmp_path), str(tmp_path / "levels.rst")]) == 1


def test_table_with_a_missing_cell_fails():
    rows = levels.read(CASES / "levels_known" / "spec" / "model" / "tt" / "slicing_levels.csv")
    with pytest.raises(MeasureError, match="exactly one point"):
        levels.table_rst("tt", rows[:-1])
