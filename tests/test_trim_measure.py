import shutil
from pathlib import Path

import numpy
import pytest

from bulrush.measure import trim as measure
from bulrush.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
GAIN = 50.0
STEP = 170e-6
IMPEDANCE = 23e3
COLUMNS = measure.TRIAL_COLUMNS[1:]


class Die:
    """A receiver whose latch flips at level volts at its inputs, with offset volts at the detector output."""

    def __init__(self, offset, level, drift=0.0, supply_drift=0.0):
        self.offset, self.level, self.drift, self.supply_drift = offset, level, drift, supply_drift

    def null_decision(self, code):
        return GAIN * (self.offset - (code + 1.5) * STEP) > self.level

    def latch(self, shift, code, supply):
        corner = self.offset + self.drift + (supply - 1.8) * self.supply_drift
        return GAIN * (shift + corner - (code + 2) * STEP)

    def flip(self, code, supply):
        """Forced shift at the detector output at which the decision changes."""
        corner = self.offset + self.drift + (supply - 1.8) * self.supply_drift
        return self.level / GAIN - corner + (code + 2) * STEP


def row(stage, code, half, current, decision, supply, temp, det, latch):
    return [stage, code, half, current, supply if decision else 1e-7, supply, temp, det, latch]


def write_run(folder, die, temp=70.0, codes_tried=None, bracket=0.05e-3, trim_code=None, det_zero=0.6e-3):
    """Trials as the deck writes them: the null codes, then two trials either side of each read's flip."""
    folder.mkdir(parents=True, exist_ok=True)
    code = max([c for c in measure.CODES if die.null_decision(c)], default=-16)
    rows = []
    for tried in codes_tried if codes_tried is not None else (code - 1, code, code + 1):
        if -16 <= tried <= 15:
            rows.append(row(0, tried, 1, 0, die.null_decision(tried), 1.8, 27.0, det_zero, 0.0))
    stages = [[0.0, 0.0]]
    for number, (supply, trimmed) in measure.READS.items():
        read_code = code if trimmed else measure.ZERO_CODE
        flip = die.flip(read_code, supply)
        for sign in (-1, 1):
            shift = flip + sign * bracket / GAIN / 2
            latch = die.latch(shift, read_code, supply)
            rows.append(row(number, read_code, 0, shift / IMPEDANCE, latch > die.level, supply, temp, det_zero + shift, latch))
        stages.append([det_zero, die.latch(0.0, read_code, supply)])
    table = [" trial " + " ".join(COLUMNS)]
    table += [" ".join(f"{value:.10e}" for value in [index, *values]) for index, values in enumerate(rows)]
    (folder / "trials.txt").write_text("\n".join(table) + "\n")
    levels = [" stage_index det_zero latch_zero"]
    levels += [f"{index:.10e} {det:.10e} {latch:.10e}" for index, (det, latch) in enumerate(stages)]
    (folder / "stages.txt").write_text("\n".join(levels) + "\n")
    printed = code if trim_code is None else trim_code
    (folder / "run.log").write_text(f"trim_code = {printed:.9e}\ngain_ac = {GAIN:.9e}\n")
    return code


def test_known_die(tmp_path):
    die = Die(offset=2.3 * STEP, level=-10e-3, drift=60e-6)
    code = write_run(tmp_path, die)
    found = measure.trim(tmp_path, 70.0)
    # the latch's -10 mV is -200 uV at the detector output, 1.18 steps, so the null moves from code 0 to 1
    assert code == 1 and found["trim_code"] == 1
    residual = die.flip(1, 1.62)
    assert residual == pytest.approx(-200e-6 - 2.3 * STEP - 60e-6 + 3 * STEP)
    assert found["residual_1v62_uv"] == pytest.approx(residual * 1e6, abs=0.01)
    assert found["residual_uv"] == pytest.approx(abs(residual) * 1e6, abs=0.01)
    assert found["offset_untrimmed_uv"] == pytest.approx((200e-6 + 2.3 * STEP + 60e-6) * 1e6, abs=0.01)
    assert found["latch_share_uv"] == pytest.approx(-200, abs=0.01)
    assert found["stage2_residual_uv"] == pytest.approx(abs(residual + 200e-6) * 1e6, abs=0.01)
    assert found["gain_dc_1v62"] == pytest.approx(GAIN)


def test_worst_supply_end_in_either_order(tmp_path):
    for sign in (1, -1):
        folder = tmp_path / f"drift{sign}"
        die = Die(offset=0.4 * STEP, level=0.0, supply_drift=sign * 400e-6)
        write_run(folder, die)
        found = measure.trim(folder, 70.0)
        low, high = die.flip(found["trim_code"], 1.62), die.flip(found["trim_code"], 1.98)
        assert abs(low) != pytest.approx(abs(high))
        assert found["residual_uv"] == pytest.approx(max(abs(low), abs(high)) * 1e6, abs=0.01)
        assert found["residual_1v98_uv"] == pytest.approx(high * 1e6, abs=0.01)


def test_null_code_needs_the_flip():
    assert measure.null_code([0, 1, 2], [1, 1, 0]) == 1
    assert measure.null_code([2, 1, 0], [0, 1, 1]) == 1
    assert measure.null_code([14, 15], [1, 1]) == 15
    assert measure.null_code([-16, -15], [0, 0]) == -16
    with pytest.raises(MeasureError, match="not tried"):
        measure.null_code([0, 1], [1, 1])
    with pytest.raises(MeasureError, match="not tried"):
        measure.null_code([-15, -14], [0, 0])
    with pytest.raises(MeasureError, match="not monotonic"):
        measure.null_code([0, 1, 2], [1, 0, 1])


def test_flip_between_the_bracketing_trials():
    latch = [-2e-3, -1.05e-3, -0.95e-3, 0.5e-3]
    det = [-40e-6, -21e-6, -19e-6, 10e-6]
    assert measure.flip_offset(latch, det, [0, 0, 1, 1], 5e-6) == pytest.approx(-25e-6)
    assert measure.flip_offset(latch[::-1], det[::-1], [1, 1, 0, 0], 5e-6) == pytest.approx(-25e-6)
    with pytest.raises(MeasureError, match="never change"):
        measure.flip_offset(latch, det, [1, 1, 1, 1], 0.0)
    with pytest.raises(MeasureError, match="lies above"):
        measure.flip_offset(latch, det, [0, 1, 0, 1], 0.0)
    with pytest.raises(MeasureError, match="within"):
        measure.flip_offset(latch, det, [0, 1, 1, 1], 0.0)


def test_between_the_rails_fails(tmp_path):
    write_run(tmp_path, Die(offset=STEP, level=0.0))
    table = tmp_path / "trials.txt"
    lines = table.read_text().splitlines()
    words = lines[-1].split()
    words[COLUMNS.index("dout_run") + 1] = "9.0000000000e-01"
    table.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")
    with pytest.raises(MeasureError, match="between the rails"):
        measure.trim(tmp_path, 70.0)


def test_wrong_temperature_or_supply_fails(tmp_path):
    write_run(tmp_path, Die(offset=STEP, level=0.0))
    with pytest.raises(MeasureError, match="not 0"):
        measure.trim(tmp_path, 0.0)
    folder = tmp_path / "cold"
    write_run(folder, Die(offset=STEP, level=0.0), temp=0.0)
    table = folder / "trials.txt"
    lines = table.read_text().splitlines()
    words = lines[1].split()
    words[COLUMNS.index("supply_run") + 1] = "1.6200000000e+00"
    table.write_text("\n".join([lines[0], " ".join(words), *lines[2:]]) + "\n")
    with pytest.raises(MeasureError, match="null search ran at 1.62"):
        measure.trim(folder, 0.0)


def test_wide_bracket_fails(tmp_path):
    write_run(tmp_path, Die(offset=STEP, level=0.0), bracket=0.5e-3)
    with pytest.raises(MeasureError, match="within 0.5 mV"):
        measure.trim(tmp_path, 70.0)


def test_deck_code_must_match_the_trials(tmp_path):
    write_run(tmp_path, Die(offset=STEP, level=0.0), trim_code=3)
    with pytest.raises(MeasureError, match="not at the null search's code"):
        measure.trim(tmp_path, 70.0)


def test_real_run():
    found = measure.trim(CASES / "trim_known", 0.0)
    assert found["trim_code"] == 5
    assert found["residual_uv"] == pytest.approx(109.07, abs=0.01)
    assert found["offset_untrimmed_uv"] == pytest.approx(1186.74, abs=0.01)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.trim(CASES / "trim_garbled", 0.0)


def test_missing_table_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "trim_known", folder)
    (folder / "stages.txt").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        measure.trim(folder, 0.0)


def test_missing_gain_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "trim_known", folder)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("gain_ac", "gain"))
    with pytest.raises(MeasureError, match="gain_ac"):
        measure.trim(folder, 0.0)


def test_command_exits_nonzero_on_a_bad_folder(tmp_path, capsys):
    assert measure.main(["trim", str(tmp_path), "--temp", "70"]) == 1
    assert measure.main(["dac", str(tmp_path)]) == 1
    assert "lsb_uv" not in capsys.readouterr().out


def test_command_prints_figures(capsys):
    assert measure.main(["trim", str(CASES / "trim_known"), "--temp", "0"]) == 0
    printed = capsys.readouterr().out
    assert "residual_uv = 109.067" in printed
    assert "offset_untrimmed_uv = 1186.74" in printed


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


def test_gain_must_be_positive():
    codes, difference = uneven_sweep(3, 1.0)
    for gain in (0.0, -GAIN):
        with pytest.raises(MeasureError, match="not positive"):
            measure.largest_step(codes, difference, gain)


def test_missing_or_repeated_code_fails():
    codes, difference = uneven_sweep(3, 1.0)
    with pytest.raises(MeasureError, match="codes"):
        measure.largest_step(codes[:-1], difference[:-1], GAIN)
    repeated = codes.copy()
    repeated[3] = repeated[4]
    with pytest.raises(MeasureError, match="codes"):
        measure.largest_step(repeated, difference, GAIN)


def test_dac_folder(tmp_path):
    codes, difference = uneven_sweep(30, 1.2)
    rows = [" v-sweep vdiff"] + [f"{code:.10e} {value:.10e}" for code, value in zip(codes, difference)]
    (tmp_path / "sweep.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("gain_ac = 5.0e+01\n")
    assert measure.dac(tmp_path)["lsb_uv"] == pytest.approx(1.2 * 170)
    (tmp_path / "sweep.txt").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError, match="codes"):
        measure.dac(tmp_path)
