import shutil

import numpy
import pytest

from bulrush.kit import run_ngspice
from bulrush.measure import refloop
from bulrush.measure.wrdata import MeasureError

from test_kq import CASES

KNOWN = CASES / "refloop_known" / "loop.sp"


def known_loop(frequency):
    s = 2j * numpy.pi * numpy.asarray(frequency, float)
    forward = 1e-3 * 1e-3 * 100e3 * 10e3 / ((1 + s * 100e3 * 1.5915e-9) * (1 + s * 10e3 * 159.15e-12))
    source = 10e3 / (1 + s * 10e3 * 159.15e-12)
    return forward * 10e3 / (10e3 + source)


def known_margin():
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if abs(known_loop(middle)) > 1 else (low, middle)
    return 180 + numpy.degrees(numpy.angle(known_loop(low))), low


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("refloop_known")
    run_ngspice(KNOWN.read_text(), folder)
    return folder


def test_known_loop_through_ngspice(known_run):
    margin, crossover = known_margin()
    found = refloop.measure(known_run)
    assert margin == pytest.approx(35.1, abs=0.1)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.02)
    assert found["dc_loop_gain_db"] == pytest.approx(20 * numpy.log10(500), abs=0.05)


def test_phase_margin_of_two_poles():
    frequency = numpy.logspace(1, 8, 141)
    s = 2j * numpy.pi * frequency
    loop = 1000 / ((1 + s / (2 * numpy.pi * 1e3)) * (1 + s / (2 * numpy.pi * 1e6)))
    margin, crossover = refloop.phase_margin(frequency, loop)
    assert crossover == pytest.approx(0.786e6, rel=0.02)
    assert margin == pytest.approx(180 - 90 - numpy.degrees(numpy.arctan(crossover / 1e6)), abs=0.3)
    doubled, _ = refloop.phase_margin(frequency, 2 * loop)
    assert doubled < margin - 10


def test_swapped_probe_sides_fail(known_run, tmp_path):
    table = (known_run / refloop.VOLTAGE_RUN).read_text().splitlines()
    table[0] = table[0].replace("return", "swap").replace("forward", "return").replace("swap", "forward")
    (tmp_path / refloop.VOLTAGE_RUN).write_text("\n".join(table) + "\n")
    shutil.copy(known_run / refloop.CURRENT_RUN, tmp_path)
    with pytest.raises(MeasureError, match="negative-feedback"):
        refloop.measure(tmp_path)


def test_positive_feedback_fails():
    frequency = numpy.logspace(1, 6, 51)
    with pytest.raises(MeasureError, match="negative-feedback"):
        refloop.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e3))


def test_sweep_short_of_crossover_fails():
    frequency = numpy.logspace(1, 3, 21)
    with pytest.raises(MeasureError, match="crossover"):
        refloop.phase_margin(frequency, 1e4 / (1 + 1j * frequency / 1e3))


def test_missing_run_fails(known_run, tmp_path):
    shutil.copy(known_run / refloop.VOLTAGE_RUN, tmp_path)
    with pytest.raises(MeasureError, match="no such table"):
        refloop.measure(tmp_path)


def test_garbled_run_fails(known_run, tmp_path):
    shutil.copy(known_run / refloop.VOLTAGE_RUN, tmp_path)
    lines = (known_run / refloop.CURRENT_RUN).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / refloop.CURRENT_RUN).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        refloop.measure(tmp_path)


def test_runs_at_other_frequencies_fail(known_run, tmp_path):
    shutil.copy(known_run / refloop.VOLTAGE_RUN, tmp_path)
    lines = (known_run / refloop.CURRENT_RUN).read_text().splitlines()
    lines[3] = "1.0e+02 " + " ".join(lines[3].split()[1:])
    (tmp_path / refloop.CURRENT_RUN).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="different frequencies"):
        refloop.measure(tmp_path)
