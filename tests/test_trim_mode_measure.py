import shutil
from pathlib import Path

import numpy
import pytest

from bulrush import rtl
from bulrush.measure import trim_mode as measure
from bulrush.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 0.5e-6
FIRST_EDGE = 0.45e-6
LSB = 0.4e-9
# detector output per forced ampere, about the drawn core's at tt
RESISTANCE = 22e3
GAIN = 52.0
STEP = 173e-6
TEST_ENTRY, TEST_EXIT = 2, 78
# half rises three periods after test_en, and the first step of three votes moves the DAC six periods after the wait
FIRST_MOVE = TEST_ENTRY + 3 + rtl.localparam("READY") + 6


def code_bits(code):
    return [int(bit) for bit in format(code & 0x1f, "05b")]


def record(shift_bits, decisions, forces, units, half=None, glitch_at=None):
    """Columns of tran.txt from values a clock period.

    The logic's outputs take the value of period k 2 ns after rising edge k, dout takes decision k 4 ns after it,
    and the forced code takes forces[k] on the falling edge of period k, as the tester sets it.
    shift_bits go out on test_out in the periods just before test_en falls.
    """
    periods = len(decisions)
    valid, out = numpy.zeros(periods, int), numpy.zeros(periods, int)
    first = TEST_EXIT - 1 - len(shift_bits)
    valid[first:first + len(shift_bits)] = 1
    out[first:first + len(shift_bits)] = shift_bits
    enable = numpy.zeros(periods, int)
    enable[TEST_ENTRY:TEST_EXIT] = 1
    if half is None:
        half = numpy.where((numpy.arange(periods) >= TEST_ENTRY + 3) & (numpy.arange(periods) < TEST_EXIT + 3), 1, 0)
    logic = {"v(half)": VDD * half, "units": numpy.asarray(units, float), "v(test_out)": VDD * out,
             "v(test_valid)": VDD * valid, "v(test_en)": VDD * enable}

    offsets = (-1e-9, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 249e-9, 251e-9, 400e-9)
    time = [0.0]
    rows = {name: [0.0] for name in measure.TRANSIENT_COLUMNS[1:]}
    rows["units"] = [float(units[0])]
    for period in range(periods):
        edge = FIRST_EDGE + PERIOD * period
        for offset in offsets:
            time.append(edge + offset)
            now = period if offset >= 2e-9 else period - 1
            rows["v(clk)"].append(VDD if 0 < offset < 250e-9 else 0.0)
            for name, values in logic.items():
                rows[name].append(values[max(now, 0)] if now >= 0 else values[0] * (name == "units"))
            decided = period if offset >= 4e-9 else period - 1
            level = decisions[decided] if decided >= 0 else 0
            if glitch_at == period and offset == -1e-9:
                level = 1 - level
            rows["v(dout)"].append(VDD * level)
            forced = period if offset >= 251e-9 else period - 1
            rows["v(force_code)"].append(float(forces[forced]) if forced >= 0 else 0.0)
    return numpy.array(time), {name: numpy.array(values) for name, values in rows.items()}


def search_record(offset_steps, latch_steps=0.0, periods=110, glitch_at=None):
    """A die whose offset in the clocked latch is offset_steps plus latch_steps: bw_logic's code, then the tester's
    successive approximation of the forced offset, eight trials of three periods."""
    effective = offset_steps + latch_steps
    code = int(numpy.floor(effective - 1.5))
    threshold = (code + 2 - effective) * STEP
    forces = numpy.zeros(periods)
    trial, period = 0x80, TEST_EXIT + 6
    for bit in range(7, -1, -1):
        forces[period:] = trial - 128
        if (trial - 128) * LSB * RESISTANCE > threshold:
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
        period += 3
    forces[period:] = trial - 128
    # the decision at edge k sees the code set on the falling edge of period k - 1
    seen = numpy.concatenate([[0.0], forces[:-1]])
    decisions = (seen * LSB * RESISTANCE > threshold).astype(int)
    units = search_units(code, periods)
    return record(code_bits(code), decisions, forces, units, glitch_at=glitch_at), code, threshold


def search_units(code, periods, first_move=FIRST_MOVE):
    """DAC units: code 0 until the search's first step, then a trial code until the stored code in normal mode."""
    period = numpy.arange(periods)
    return numpy.where(period < first_move, 16.0, numpy.where(period < TEST_EXIT + 3, 24.0, code + 16.0))


def write_folder(folder, offset_steps, latch_steps=0.0, transient=None):
    shutil.copytree(CASES / "trim_mode_known", folder, dirs_exist_ok=True)
    codes = numpy.arange(-16, 16)
    difference = -GAIN * STEP * (codes - (offset_steps - 1.5))
    (folder / "null.txt").write_text(" v-sweep vdiff\n" + "".join(f" {c:.10e} {d:.10e}\n" for c, d in zip(codes, difference)))
    current = numpy.linspace(-60e-9, 60e-9, 7)
    detector = 8e-6 + RESISTANCE * current
    (folder / "force.txt").write_text(" i-sweep det latch\n" + "".join(
        f" {i:.10e} {v:.10e} {GAIN * v:.10e}\n" for i, v in zip(current, detector)))
    log = (folder / "static.log").read_text().replace("static_code = 0", f"static_code = {int(numpy.floor(offset_steps - 1.5))}")
    (folder / "static.log").write_text(log)
    (time, columns), code, threshold = transient or search_record(offset_steps, latch_steps)
    names = measure.TRANSIENT_COLUMNS
    rows = "".join(" " + " ".join(f"{value:.10e}" for value in (t, *(columns[name][index] for name in names[1:]))) + "\n"
                   for index, t in enumerate(time))
    (folder / "tran.txt").write_text(" " + " ".join(names) + "\n" + rows)
    return folder, code, threshold


def test_known_die(tmp_path):
    folder, code, threshold = write_folder(tmp_path, offset_steps=-4.1, latch_steps=3.2)
    found = measure.figures(folder)
    assert found["code_shifted"] == code == -3
    assert found["code_static"] == -6
    assert found["code_difference"] == 3
    # the search brackets the threshold within one code of 8.8 uV
    assert found["residual_signed_uv"] == pytest.approx(threshold * 1e6, abs=4.5)
    assert found["residual_uv"] == pytest.approx(abs(found["residual_signed_uv"]))
    assert found["step_uv"] == pytest.approx(173.0, rel=1e-6)
    assert found["gain"] == pytest.approx(GAIN, rel=1e-6)
    assert found["force_step_uv"] == pytest.approx(LSB * RESISTANCE * 1e6, rel=1e-6)


@pytest.mark.parametrize("offset, sign", [(2.3, -1), (2.7, 1)])
def test_residual_sign_follows_the_threshold(tmp_path, offset, sign):
    # an offset of 2.3 steps takes code 0, whose threshold of 2 steps lies 0.3 steps below it, and 2.7 takes code 1,
    # whose threshold of 3 steps lies 0.3 steps above it
    folder, code, threshold = write_folder(tmp_path, offset_steps=offset)
    found = measure.figures(folder)
    assert numpy.sign(found["residual_signed_uv"]) == numpy.sign(threshold) == sign
    assert found["residual_signed_uv"] == pytest.approx(threshold * 1e6, abs=4.5)
    assert found["residual_steps"] == pytest.approx(threshold / STEP, abs=0.03)


def test_shifted_code_is_msb_first_twos_complement():
    for code in (-16, -3, 0, 5, 15):
        decisions = numpy.zeros(100, int)
        time, columns = record(code_bits(code), decisions, numpy.zeros(100), numpy.full(100, 16.0))
        assert measure.shifted_code(time, columns["v(clk)"], columns["v(test_out)"], columns["v(test_valid)"], VDD) == code


@pytest.mark.parametrize("bits", [[1, 0, 1, 1], [1, 0, 1, 1, 0, 1]])
def test_wrong_shift_length_fails(bits):
    time, columns = record(bits, numpy.zeros(100, int), numpy.zeros(100), numpy.full(100, 16.0))
    with pytest.raises(MeasureError, match="test_valid"):
        measure.shifted_code(time, columns["v(clk)"], columns["v(test_out)"], columns["v(test_valid)"], VDD)


def test_threshold_in_either_order():
    pairs = [(0, 1), (-64, 0), (-32, 0), (-16, 0), (-8, 0), (-4, 1), (-6, 1), (-7, 1), (-8, 0)]
    assert measure.threshold_code(pairs) == -7.5
    assert measure.threshold_code(pairs[::-1]) == -7.5
    assert measure.threshold_code([(5, 0), (6, 1)]) == measure.threshold_code([(6, 1), (5, 0)]) == 5.5


def test_code_with_both_decisions_is_the_threshold():
    pairs = [(0, 0), (64, 1), (32, 1), (16, 1), (8, 0), (12, 1), (10, 1), (9, 0), (9, 1), (9, 0), (9, 0)]
    assert measure.threshold_code(pairs) == 9
    assert measure.threshold_code(pairs[::-1]) == 9


def test_threshold_faults():
    with pytest.raises(MeasureError, match="above"):
        measure.threshold_code([(0, 0), (64, 0), (127, 0)])
    with pytest.raises(MeasureError, match="below"):
        measure.threshold_code([(0, 1), (-64, 1), (-128, 1)])
    with pytest.raises(MeasureError, match="monotonic"):
        measure.threshold_code([(0, 0), (-4, 1), (4, 1)])
    with pytest.raises(MeasureError, match="monotonic"):
        measure.threshold_code([(8, 0), (9, 1), (10, 0), (11, 1)])
    with pytest.raises(MeasureError, match="not resolved"):
        measure.threshold_code([(0, 0), (2, 1)])


def test_unsettled_force_is_not_counted():
    # the code steps on the falling edge of period 99, so edges 100 and 101 follow it by 0.25 and 0.75 us and
    # of the later ones only 102 and 103 count; edges 92 to 99 come 1 us or more after the start
    periods = 104
    forces = numpy.zeros(periods)
    forces[99:] = 5
    time, columns = record(code_bits(0), numpy.zeros(periods, int), forces, numpy.full(periods, 16.0))
    pairs = measure.settled_decisions(time, columns["v(clk)"], columns["v(dout)"], columns["v(force_code)"], VDD,
                                      FIRST_EDGE + 90 * PERIOD)
    assert [code for code, _ in pairs] == [0] * 8 + [5, 5]


def test_glitch_before_the_edge_fails(tmp_path):
    transient = search_record(0.4, periods=110, glitch_at=30)
    folder, _, _ = write_folder(tmp_path, offset_steps=0.4, transient=transient)
    with pytest.raises(MeasureError, match="before the clock edge"):
        measure.figures(folder)


def test_ready_wait_is_counted_from_half(tmp_path):
    folder, _, _ = write_folder(tmp_path, offset_steps=2.3)
    assert measure.figures(folder)["first_move_clocks"] == FIRST_MOVE - TEST_ENTRY - 3


def test_search_inside_the_ready_wait_fails(tmp_path):
    (time, columns), code, threshold = search_record(2.3)
    early = search_units(code, len(columns["units"]) // 9, first_move=FIRST_MOVE - 10)
    transient = record(code_bits(code), numpy.zeros(len(early), int), numpy.zeros(len(early)), early)
    folder, _, _ = write_folder(tmp_path, offset_steps=2.3, transient=(transient, code, threshold))
    with pytest.raises(MeasureError, match="within the ready wait"):
        measure.figures(folder)


def test_stored_code_must_be_the_shifted_one(tmp_path):
    (time, columns), code, threshold = search_record(1.2)
    columns["units"] = numpy.where(time > FIRST_EDGE + (TEST_EXIT + 3) * PERIOD, code + 17.0, columns["units"])
    folder, _, _ = write_folder(tmp_path, offset_steps=1.2, transient=((time, columns), code, threshold))
    with pytest.raises(MeasureError, match="not the shifted code"):
        measure.figures(folder)


def test_calibration_faults():
    offset = measure.calibration([-20e-9, 0.0, 20e-9], [-0.44e-3, 0.0, 0.46e-3])
    assert offset(10e-9) == pytest.approx(0.23e-3)
    assert offset(-10e-9) == pytest.approx(-0.22e-3)
    with pytest.raises(MeasureError, match="outside the calibration"):
        offset(30e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.calibration([-20e-9, 0.0, 20e-9], [0.44e-3, 0.0, -0.46e-3])
    with pytest.raises(MeasureError, match="through zero"):
        measure.calibration([10e-9, 20e-9, 30e-9], [0.0, 0.2e-3, 0.4e-3])


def test_other_die_fails(tmp_path):
    folder, _, _ = write_folder(tmp_path, offset_steps=0.4)
    log = (folder / "tran.log").read_text().replace("die_det = 8.333310e-06", "die_det = 2.412000e-04")
    (folder / "tran.log").write_text(log)
    with pytest.raises(MeasureError, match="same die"):
        measure.figures(folder)


def test_other_temperature_fails(tmp_path):
    folder, _, _ = write_folder(tmp_path, offset_steps=0.4)
    log = (folder / "static.log").read_text().replace("static_temp = 2.700000e+01", "static_temp = 7.000000e+01")
    (folder / "static.log").write_text(log)
    with pytest.raises(MeasureError, match="trim temperature"):
        measure.figures(folder)


def test_cosimulation_fault_in_the_log_fails(tmp_path):
    folder, _, _ = write_folder(tmp_path, offset_steps=0.4)
    shutil.copy(CASES / "trim_mode_cosim" / "tran.log", folder / "tran.log")
    with pytest.raises(MeasureError, match="mismatched"):
        measure.figures(folder)


def test_garbled_record_fails(tmp_path):
    folder, _, _ = write_folder(tmp_path, offset_steps=0.4)
    shutil.copy(CASES / "trim_mode_garbled" / "tran.txt", folder / "tran.txt")
    with pytest.raises(MeasureError, match="not a number"):
        measure.figures(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.figures(tmp_path / "absent")


def test_command_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["run"]) == 1
