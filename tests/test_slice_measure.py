import shutil
from pathlib import Path

import numpy
import pytest

from bulrush.measure import slice as measure
from bulrush.measure.wrdata import MeasureError

VDD = 1.8
KNOWN = Path(__file__).parent / "cases" / "slice_known"


def waveform(samples):
    """dout as the latch holds it: each sample's level from its edge to the next."""
    time = numpy.linspace(0, 12.2e-6, 12201)
    edges = measure.sample_edges()
    dout = numpy.zeros_like(time)
    for edge, level in zip(edges, samples):
        dout[time >= edge + 5e-9] = VDD * level
    return time, dout


def test_right_pattern_has_no_error():
    samples = numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT)
    time, dout = waveform(samples)
    decided = measure.decisions(time, dout, VDD)
    assert list(decided) == list(samples)
    assert measure.bit_errors(decided) == 0


def test_early_samples_are_not_decided():
    samples = numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT)
    samples[4] = samples[5] = 0
    time, dout = waveform(samples)
    assert measure.bit_errors(measure.decisions(time, dout, VDD)) == 0


def test_each_late_sample_counts():
    for late in measure.DECIDED:
        samples = numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT)
        samples[4 * 3 + late] = 0
        time, dout = waveform(samples)
        assert measure.bit_errors(measure.decisions(time, dout, VDD)) == 1


def test_inverted_output_fails_every_bit():
    samples = 1 - numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT)
    time, dout = waveform(samples)
    assert measure.bit_errors(measure.decisions(time, dout, VDD)) == len(measure.BITS)


def test_level_between_rails_is_an_error():
    samples = numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT).astype(float)
    samples[4 * 1 + 3] = 0.5
    time, dout = waveform(samples)
    decided = measure.decisions(time, dout, VDD)
    assert decided[7] == -1
    assert measure.bit_errors(decided) == 1


def test_short_run_fails():
    time = numpy.linspace(0, 6e-6, 100)
    with pytest.raises(MeasureError, match="before the last read"):
        measure.decisions(time, numpy.zeros_like(time), VDD)


def test_null_code_either_order():
    codes = numpy.arange(-16, 16)
    difference = -0.17e-3 * 49 * (codes - 2.3)
    assert measure.null_code(codes, difference) == 2
    assert measure.null_code(codes[::-1], difference[::-1]) == 2
    assert measure.null_code(codes, -0.17e-3 * 49 * (codes + 4.6)) == -5


def test_null_code_is_below_the_crossing():
    codes = numpy.arange(-16, 16)
    assert measure.null_code(codes, -0.17e-3 * 49 * (codes - 2.7)) == 2
    assert measure.null_code(codes, -0.17e-3 * 49 * (codes + 1.5)) == -2
    assert measure.null_code(codes, -0.17e-3 * 49 * (codes - 3.0)) == 3


def test_rising_difference_fails():
    codes = numpy.arange(-16, 16)
    with pytest.raises(MeasureError, match="monotonic"):
        measure.null_code(codes, 0.17e-3 * 49 * (codes - 2.3))


def test_null_outside_range_fails():
    codes = numpy.arange(-16, 16)
    with pytest.raises(MeasureError, match="outside the code range"):
        measure.null_code(codes, 1e-3 * (20 - codes))


def test_margins_referred_through_gain():
    edges = measure.sample_edges()
    time = numpy.linspace(0, 12.2e-6, 24401)
    gain = 50.0
    # each bit 1 sits 0.4 mV above the threshold, each 0 sits 0.3 mV below, referred to the detector
    level = numpy.where(numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT) == 1, 0.4e-3, -0.3e-3) * gain
    difference = numpy.interp(time, edges, level)
    result = measure.margins(time, difference, gain)
    expected = [0.3e-3 if bit == 0 else 0.4e-3 for bit in measure.BITS]
    assert numpy.allclose(result, expected, rtol=1e-3)


def test_margin_takes_the_worse_sample():
    edges = measure.sample_edges()
    level = numpy.where(numpy.repeat(measure.BITS, measure.SAMPLES_PER_BIT) == 1, 1e-3, -1e-3)
    level[4 * 3 + 2], level[4 * 4 + 3] = 0.2e-3, 0.1e-3
    result = measure.margins(edges, level, 1.0)
    assert result[3] == pytest.approx(0.2e-3)
    assert result[4] == pytest.approx(0.1e-3)


def test_negative_gain_fails():
    with pytest.raises(MeasureError):
        measure.margins(numpy.array([0.0, 1.0]), numpy.array([0.0, 0.0]), -3.0)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.figures(tmp_path)
    with pytest.raises(MeasureError):
        measure.receiver_figures(tmp_path)


def test_known_runs():
    found = measure.figures(KNOWN)
    assert found["bit_errors"] == 0
    assert (found["null_code"], found["slice_code"]) == (-2, 1)
    assert found["sigma_uv"] == pytest.approx(100)
    assert found["margin_one_sigma"] == pytest.approx(8, rel=1e-4)
    assert found["margin_zero_sigma"] == pytest.approx(5, rel=1e-4)
    assert found["margin_sigma"] == pytest.approx(5, rel=1e-4)
    assert found["detector_step_uv"] == pytest.approx(1600, rel=1e-4)
    assert found["detector_step_long_uv"] == pytest.approx(1700, rel=1e-4)
    assert [found[f"bit{index}_samples"] for index in range(6)] == ["0000", "1111", "0000", "1111", "1111", "0000"]


def copy_known(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(KNOWN, folder)
    return folder


@pytest.mark.parametrize("path", ["slice_static/null.txt", "slice_carrier/carrier.txt", "slice_baseband/tran.txt",
                                  "slice_static/run.log", "slice_carrier/run.log", "slice_baseband/run.log"])
def test_missing_file_fails(tmp_path, path):
    folder = copy_known(tmp_path)
    (folder / path).unlink()
    with pytest.raises(MeasureError):
        measure.figures(folder)


def test_garbled_transient_fails(tmp_path):
    folder = copy_known(tmp_path)
    table = folder / "slice_baseband" / "tran.txt"
    lines = table.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.figures(folder)


def test_other_supply_in_baseband_run_fails(tmp_path):
    folder = copy_known(tmp_path)
    log = folder / "slice_baseband" / "run.log"
    log.write_text(log.read_text().replace("vdd_run = 1.800000e+00", "vdd_run = 1.620000e+00"))
    with pytest.raises(MeasureError, match="1.62 V"):
        measure.figures(folder)


def test_late_bits_outside_the_samples_fail(tmp_path):
    folder = copy_known(tmp_path)
    (folder / "slice_carrier" / "run.log").write_text("bit_delay_us = 6.000000e-01\n")
    with pytest.raises(MeasureError, match="late"):
        measure.figures(folder)


def test_replay_takes_out_the_carrier():
    time = numpy.arange(0, 200001) * 1e-12
    ripple = 0.02 * numpy.sin(2 * numpy.pi * 2.44e9 * time)
    grid, detp, detn = measure.replay(time, 0.7 + 1e6 * time + ripple, 0.7 - ripple, 2.44e9)
    assert grid[0] == 0 and grid[-1] == pytest.approx(200e-9) and numpy.allclose(numpy.diff(grid), 1e-9)
    inside = (grid > 1e-9) & (grid < 199e-9)
    assert numpy.allclose(detp[inside], 0.7 + 1e6 * grid[inside], atol=2e-6)
    assert numpy.allclose(detn[inside], 0.7, atol=2e-6)


def test_replay_of_a_garbled_record_fails():
    time = numpy.array([0, 1e-9, 0.5e-9, 2e-9])
    with pytest.raises(MeasureError, match="forward"):
        measure.replay(time, numpy.zeros(4), numpy.zeros(4), 2.44e9)
    with pytest.raises(MeasureError, match="forward"):
        measure.replay(time[1:] + 1e-9, numpy.zeros(3), numpy.zeros(3), 2.44e9)
    with pytest.raises(MeasureError, match="two or more"):
        measure.replay(numpy.array([0, 1e-9]), numpy.zeros(2), numpy.zeros(3), 2.44e9)
    with pytest.raises(MeasureError, match="not positive"):
        measure.replay(numpy.array([0, 1e-9]), numpy.zeros(2), numpy.zeros(2), 0)


def test_replay_written_and_read_back(tmp_path):
    grid = numpy.array([0, 1e-9, 2e-9])
    measure.write_replay(tmp_path / "replay.txt", grid, numpy.array([0.7, 0.7016, 0.7]), numpy.array([0.7, 0.7, 0.7001]))
    rows = [line.split() for line in (tmp_path / "replay.txt").read_text().splitlines() if not line.startswith("#")]
    assert numpy.allclose(numpy.array(rows, float), [[0, 0.7, 0.7], [1e-9, 0.7016, 0.7], [2e-9, 0.7, 0.7001]])


def test_detector_steps_follow_the_bits():
    # each burst ramps from a jump, so a window read at the wrong delay sees another level
    time = numpy.linspace(0, 12.2e-6, 12201)
    for delay in (0.0, 0.4e-6):
        level = numpy.zeros_like(time)
        for (start, end), (jump, ramp) in zip(measure.BURSTS, [(1e-3, 0.5e-3), (-0.1e-3, -0.2e-3)]):
            burst = (time > start + delay + 5e-9) & (time < end + delay + 5e-9)
            level[burst] = jump + ramp * (time[burst] - start - delay) / (end - start)
        steps = measure.detector_steps(time, 0.1 + level, delay)
        expected = [1e-3 + 0.5e-3 * (1 - 25e-9 / 2e-6), -0.1e-3 - 0.2e-3 * (1 - 25e-9 / 4e-6)]
        assert steps == pytest.approx(expected, abs=2e-9)


def test_detector_window_outside_the_record_fails():
    time = numpy.linspace(0, 6e-6, 601)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.detector_steps(time, numpy.zeros_like(time), 0)


def test_row_parameters_from_signoff():
    found = measure.parameters({"SIGNOFF_K_COUPLE": "-0.05", "SIGNOFF_FORCED_OFFSET": "2.2e-3", "SIGNOFF_CORNER": "tt"})
    assert found == {"k_couple": -0.05, "forced_offset": 2.2e-3}
    with pytest.raises(MeasureError, match="not a number"):
        measure.parameters({"SIGNOFF_RF_DBM": "-10dBm"})


def test_deck_parameters_replaced():
    replace = measure.assignments(measure.CARRIER, {"rf_dbm": -10, "carrier_hz": 2.48e9})
    assert replace == {".param rf_dbm=-38\n": ".param rf_dbm=-10\n", ".param carrier_hz=2.44e9\n": ".param carrier_hz=2.48e+09\n"}
    with pytest.raises(MeasureError, match="forced_offset"):
        measure.assignments(measure.CARRIER, {"forced_offset": 1e-3})


def test_logic_code_matches_units():
    measure.check_logic_code(20.0, 20.0, 0.0, 4, 1.8)
    measure.check_logic_code(1.0, 1.0, 0.0, -15, 1.8)


def test_logic_code_one_unit_off_fails():
    with pytest.raises(MeasureError, match="not the 20"):
        measure.check_logic_code(21.0, 21.0, 0.0, 4, 1.8)
    with pytest.raises(MeasureError, match="not the 21"):
        measure.check_logic_code(20.0, 20.0, 0.0, 5, 1.8)


def test_logic_code_moving_fails():
    with pytest.raises(MeasureError, match="move from 19 to 20"):
        measure.check_logic_code(19.0, 20.0, 0.0, 4, 1.8)


def test_logic_half_pulse_fails():
    with pytest.raises(MeasureError, match="raises half"):
        measure.check_logic_code(20.0, 20.0, 1.8, 4, 1.8)


def test_logic_line_between_rails_fails():
    with pytest.raises(MeasureError, match="between the rails"):
        measure.check_logic_code(20.5, 20.5, 0.0, 4, 1.8)
    with pytest.raises(MeasureError, match="not numbers"):
        measure.check_logic_code(float("nan"), 20.0, 0.0, 4, 1.8)


def test_baseband_deck_takes_a_fixed_code_without_the_logic():
    replace = measure.assignments(measure.BASEBAND, {"null_code": -2, "slice_code": 1, "use_logic": 0})
    assert replace[".param use_logic=1\n"] == ".param use_logic=0\n"
    assert replace[".param slice_code=3\n"] == ".param slice_code=1\n"


def test_logic_include_inlined_with_the_root():
    (include, text), = measure.logic_inline().items()
    assert include.startswith(".include") and include.endswith('normal_logic.sp"\n')
    assert "$ROOT" not in text and f"{measure.decks.ROOT}/build/cosim/bw_logic_cosim.so" in text
