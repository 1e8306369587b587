import math
import re
from pathlib import Path

import numpy
import pytest

from bulrush.measure.wrdata import MeasureError, read
from bulrush import rtl
from bulrush.model import bench, decks, extract

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = numpy.logspace(4, 8, 81)


def one_pole(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def chain_table(detector_ohm=22e3, detector_pole=2.5e6, gain1=7.0, pole1=1.6e6, gain2=7.5, pole2=2.2e6):
    """.ac of the probe at the detector outputs, 1 nA differential, through three single poles."""
    detector = 1e-9 * one_pole(detector_ohm, detector_pole)
    stage1 = detector * one_pole(gain1, pole1)
    stage2 = stage1 * one_pole(gain2, pole2)
    return {"frequency": FREQUENCY, "det_re": detector.real, "det_im": detector.imag,
            "amp1_re": stage1.real, "amp1_im": stage1.imag, "amp2_re": stage2.real, "amp2_im": stage2.imag}


# bandwidth and chain

def test_single_pole_gain_and_corner():
    gain, corner = extract.bandwidth(FREQUENCY, one_pole(7.0, 1.6e6))
    assert gain == pytest.approx(7.0, rel=1e-3)
    assert corner == pytest.approx(1.6e6, rel=0.01)


def test_chain_separates_the_stages():
    found = extract.chain(chain_table())
    assert found["detector_ohm"] == pytest.approx(22e3, rel=1e-3)
    assert found["detector_pole_hz"] == pytest.approx(2.5e6, rel=0.01)
    assert found["stage1_gain"] == pytest.approx(7.0, rel=1e-3)
    assert found["stage1_pole_hz"] == pytest.approx(1.6e6, rel=0.01)
    assert found["stage2_gain"] == pytest.approx(7.5, rel=1e-3)
    assert found["stage2_pole_hz"] == pytest.approx(2.2e6, rel=0.01)
    assert found["chain_gain"] == pytest.approx(52.5, rel=1e-3)


def test_stage_poles_are_not_swapped():
    found = extract.chain(chain_table(pole1=1.0e6, pole2=3.0e6))
    assert found["stage1_pole_hz"] == pytest.approx(1.0e6, rel=0.01)
    assert found["stage2_pole_hz"] == pytest.approx(3.0e6, rel=0.01)


def test_reversed_stage_fails():
    with pytest.raises(MeasureError, match="not positive"):
        extract.chain(chain_table(gain2=-7.5))


def test_response_without_a_corner_fails():
    with pytest.raises(MeasureError, match="does not fall by 3 dB"):
        extract.bandwidth(FREQUENCY, one_pole(7.0, 1e9))


def test_response_that_starts_above_its_corner_fails():
    with pytest.raises(MeasureError, match="not real"):
        extract.bandwidth(FREQUENCY, one_pole(7.0, 1e3))


# square law

def test_square_law_is_half_the_static_coefficient():
    gate = numpy.arange(-20e-3, 20.1e-3, 2.5e-3)
    output = 2.36 * gate ** 2 - 400.0 * gate ** 4 + 5e-6
    assert extract.square_law(gate, output)["detector_gain"] == pytest.approx(1.18, rel=2e-3)


def test_falling_detector_fails():
    gate = numpy.arange(-20e-3, 20.1e-3, 2.5e-3)
    with pytest.raises(MeasureError, match="not a square law"):
        extract.square_law(gate, -2.36 * gate ** 2)


def test_one_sided_sweep_fails():
    gate = numpy.arange(0, 20.1e-3, 2.5e-3)
    with pytest.raises(MeasureError, match="both signs"):
        extract.square_law(gate, 2.36 * gate ** 2)


# dac staircase

def staircase(step=173e-6, offset=30e-6, half=0.5, gain=52.6, current_step=1.3e-3, flip=1.0):
    """Latch-input and detector-output columns held over each segment of the baseband deck."""
    time = numpy.linspace(0, len(extract.SEGMENTS) * extract.SEGMENT, 2001)
    index = numpy.minimum((time / extract.SEGMENT).astype(int), len(extract.SEGMENTS) - 1)
    difference, detector = numpy.zeros_like(time), numpy.zeros_like(time)
    for number, (code, half_on, step_on) in enumerate(extract.SEGMENTS):
        mask = index == number
        source = current_step * step_on
        threshold = step * (code + extract.MIDSCALE - half * half_on)
        difference[mask] = gain * (source + offset - flip * threshold)
        detector[mask] = source
    return time, difference, detector


def test_dac_step_half_and_offset():
    found = extract.dac(*staircase(), 52.6)
    assert found["dac_step_uv"] == pytest.approx(173.0, rel=1e-3)
    assert found["half_shift"] == pytest.approx(0.5, abs=1e-3)
    assert found["nominal_offset_uv"] == pytest.approx(30.0, abs=0.1)
    assert found["chain_step_gain"] == pytest.approx(52.6, rel=1e-3)


def test_negative_offset_keeps_its_sign():
    assert extract.dac(*staircase(offset=-250e-6), 52.6)["nominal_offset_uv"] == pytest.approx(-250.0, abs=0.1)


def test_dac_that_falls_with_the_code_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        extract.dac(*staircase(flip=-1.0), 52.6)


def test_half_unit_on_the_wrong_side_fails():
    with pytest.raises(MeasureError, match="half a step"):
        extract.dac(*staircase(half=-0.5), 52.6)


def test_short_staircase_fails():
    time, difference, detector = staircase()
    keep = time < 6e-6
    with pytest.raises(MeasureError, match="before its last read"):
        extract.dac(time[keep], difference[keep], detector[keep], 52.6)


def test_deck_segments_match_the_extraction():
    deck = (ROOT / "benches" / "model_baseband.sp").read_text()

    def levels(source):
        line = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.MULTILINE)[1]
        words = line.split()
        points = [(eval(words[k].strip("{}").replace("seg", str(extract.SEGMENT)).replace("10n", "10e-9")), float(words[k + 1]))
                  for k in range(0, len(words), 2)]
        reads = (numpy.arange(len(extract.SEGMENTS)) + 1) * extract.SEGMENT - extract.READ_BEFORE_END
        return numpy.interp(reads, *zip(*points)).tolist()

    assert levels("vcode") == [code for code, _, _ in extract.SEGMENTS]
    assert levels("vselect") == [half for _, half, _ in extract.SEGMENTS]
    assert levels("vstep") == [step for _, _, step in extract.SEGMENTS]


# noise bands

NOISE_FREQUENCY = numpy.logspace(3, 9, 61)


def flicker_and_white(corner=20e3, white=3e-6):
    """Output density of white noise with a 1/f corner, whose band integrals are known in closed form."""
    return white * numpy.sqrt(1 + corner / NOISE_FREQUENCY)


def flicker_and_white_power(low, high, corner=20e3, white=3e-6):
    return white ** 2 * ((high - low) + corner * math.log(high / low))


def test_bands_split_white_and_flicker_at_the_window():
    density = flicker_and_white()
    total = math.sqrt(flicker_and_white_power(1e3, 1e9))
    found = extract.noise_bands(NOISE_FREQUENCY, density, 105e3, total, 50.0)
    low = math.sqrt(flicker_and_white_power(1e3, 105e3)) / 50.0 * 1e6
    high = math.sqrt(flicker_and_white_power(105e3, 1e9)) / 50.0 * 1e6
    assert found["noise_low_uv"] == pytest.approx(low, rel=2e-3)
    assert found["noise_high_uv"] == pytest.approx(high, rel=2e-3)
    assert found["noise_uv"] == pytest.approx(total / 50.0 * 1e6, rel=1e-9)


def test_bands_follow_the_split_and_are_not_swapped():
    density = flicker_and_white(corner=1e6)
    total = math.sqrt(flicker_and_white_power(1e3, 1e9, corner=1e6))
    narrow = extract.noise_bands(NOISE_FREQUENCY, density, 50e3, total, 1.0)
    wide = extract.noise_bands(NOISE_FREQUENCY, density, 200e3, total, 1.0)
    assert narrow["noise_low_uv"] < wide["noise_low_uv"] < wide["noise_high_uv"] < narrow["noise_high_uv"]
    assert narrow["noise_low_uv"] ** 2 + narrow["noise_high_uv"] ** 2 == pytest.approx(total ** 2 * 1e12, rel=1e-3)


def test_bands_that_miss_the_total_fail():
    density = flicker_and_white()
    total = math.sqrt(flicker_and_white_power(1e3, 1e9))
    with pytest.raises(MeasureError, match="integrates to"):
        extract.noise_bands(NOISE_FREQUENCY, density * math.sqrt(2), 105e3, total, 50.0)


def test_garbled_noise_spectrum_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n1e3 2e-6\n1.26e3 nan\n")
    with pytest.raises(MeasureError, match="not a number"):
        read(path, needed=["frequency", "onoise_spectrum"])
    with pytest.raises(MeasureError, match="no such table"):
        read(tmp_path / "absent.txt", needed=["frequency", "onoise_spectrum"])
    with pytest.raises(MeasureError, match="not positive"):
        extract.noise_bands(NOISE_FREQUENCY, -flicker_and_white(), 105e3, 1e-3, 50.0)
    with pytest.raises(MeasureError, match="do not rise"):
        extract.noise_bands(NOISE_FREQUENCY[::-1], flicker_and_white(), 105e3, 1e-3, 50.0)
    with pytest.raises(MeasureError, match="outside the spectrum"):
        extract.noise_bands(NOISE_FREQUENCY, flicker_and_white(), 500.0, 1e-3, 50.0)


def test_decision_window_comes_from_the_logic(tmp_path):
    assert rtl.localparam("FINAL_VOTES") > rtl.localparam("FINE_VOTES") > 0
    path = tmp_path / "logic.sv"
    path.write_text("module m;\n  localparam int FINE_VOTES = 15;\n  localparam int FINE_VOTES = 17;\nendmodule\n")
    with pytest.raises(MeasureError, match="FINAL_VOTES"):
        rtl.localparam("FINAL_VOTES", path)
    with pytest.raises(MeasureError, match="FINE_VOTES"):
        rtl.localparam("FINE_VOTES", path)
    with pytest.raises(MeasureError, match="no such file"):
        rtl.localparam("FINAL_VOTES", tmp_path / "absent.sv")


# offsets, tables and trim statistics

def test_offset_spread_and_largest_in_either_order():
    samples = [(52.6 * 400e-6, 52.6), (-52.6 * 900e-6, 52.6), (52.6 * 200e-6, 52.6), (0.0, 52.6)]
    for order in (samples, samples[::-1]):
        found = extract.offset_spread(order)
        assert found["offset_mean_uv"] == pytest.approx(-75.0, abs=0.01)
        assert found["offset_sigma_uv"] == pytest.approx(numpy.std([400, -900, 200, 0], ddof=1), rel=1e-6)
        assert found["offset_largest_uv"] == pytest.approx(900.0, abs=0.01)


def test_offset_with_a_bad_gain_fails():
    with pytest.raises(MeasureError, match="not positive"):
        extract.offset_spread([(1e-3, 52.6), (1e-3, 0.0), (1e-3, 52.6)])


def test_trim_residuals_and_worst_in_either_order():
    dies = [(173.0 * 2.3, 0), (-173.0 * 4.6, -7), (173.0 * 1.9, 1)]
    for order in (dies, dies[::-1]):
        found = extract.trim_statistics(173.0, order)
        assert found["figures"]["trim_residual_max_uv"] == pytest.approx(1.1 * 173.0, abs=0.01)
        assert found["figures"]["trim_code_min"] == -7
        assert found["figures"]["trim_code_max"] == 1
        assert found["figures"]["trim_not_nearest"] == 1
        assert found["figures"]["trim_off_fraction"] == pytest.approx(1 / 3)


def test_gate_table_must_rise():
    with pytest.raises(MeasureError, match="do not rise"):
        extract.gate_table([2.44e9, 2.40e9], [9.0, 9.2])


def test_sample_header_switches_mismatch_on():
    text = bench.sample_header(CASES / "model_header.spice", 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text


def test_header_without_a_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "model_header.spice").read_text().replace(".option seed=1", ""))
    with pytest.raises(MeasureError, match="seed"):
        bench.sample_header(header, 3)


def test_render_makes_includes_absolute():
    text = decks.render(ROOT / "benches" / "model_offset.sp", CASES / "model_header.spice", CASES / "model_header.spice")
    includes = re.findall(r'^\.include "(.*)"$', text, re.MULTILINE)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert text.splitlines()[0].startswith("bulrush-wake")


def test_render_without_a_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include x.sp\n.end\n")
    with pytest.raises(MeasureError, match="title"):
        decks.render(deck, CASES / "model_header.spice", CASES / "model_header.spice")


def test_written_params_hold_every_name(tmp_path):
    params = {name: 1.0 for name in extract.NAMES}
    extract.write_params(tmp_path / "params.txt", params, [(2.3e9, 9.0), (2.6e9, 8.0)], "test")
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert lines[0] == "# test"
    assert [line.split()[0] for line in lines[1:len(extract.NAMES) + 1]] == list(extract.NAMES)
    del params["noise_low_uv"]
    with pytest.raises(MeasureError, match="noise_low_uv"):
        extract.write_params(tmp_path / "params.txt", params, [], "test")


# the model runs' printed lines

def test_printed_figure():
    assert bench.printed("null_code = -2\nmodel_before_uv = 12.5\n", "null_code") == -2


def test_missing_or_garbled_figure_fails():
    with pytest.raises(MeasureError, match="printed no null_code"):
        bench.printed("null_code = \n", "null_code")


# the step at the burst's reads

def test_step_between_reads_the_record_at_both_times():
    time = numpy.linspace(0, 1.5e-6, 1501)
    values = 0.01 + 0.08 * (time > 15e-9) * (1 - numpy.exp(-(time - 15e-9) / 100e-9))
    assert extract.step_between(time, values, 5e-9, 1.445e-6) == pytest.approx(0.08, rel=1e-4)
    assert extract.step_between(time, values, 5e-9, 115e-9) == pytest.approx(0.08 * (1 - math.exp(-1)), rel=1e-3)
    assert extract.step_between(time, -values, 5e-9, 1.445e-6) == pytest.approx(-0.08, rel=1e-4)


def test_step_outside_or_out_of_order_fails():
    time = numpy.linspace(0, 1.4e-6, 141)
    with pytest.raises(MeasureError, match="misses a read"):
        extract.step_between(time, time, 5e-9, 1.445e-6)
    with pytest.raises(MeasureError, match="not after its start"):
        extract.step_between(time, time, 1.0e-6, 5e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        extract.step_between(time[::-1], time, 5e-9, 1.0e-6)


def test_step_error_in_either_order():
    assert extract.step_error(88.0, 80.0) == pytest.approx(10.0)
    assert extract.step_error(72.0, 80.0) == pytest.approx(10.0)
    assert extract.step_error(80.0, 88.0) == pytest.approx(100 * 8 / 88)
    with pytest.raises(MeasureError, match="not positive"):
        extract.step_error(80.0, -80.0)


def test_burst_deck_keys_and_reads_where_the_model_does():
    deck = (ROOT / "benches" / "model_burst.sp").read_text()
    start = float(re.search(r"^\.param burst_start=(\d+)n$", deck, re.M)[1]) * 1e-9
    edge = re.search(r"^venv envelope 0 pwl\(0 0 \{burst_start\} 0 \{burst_start\+(\d+)n\} 1\)$", deck, re.M)
    assert bench.STEP_ON_S == pytest.approx(start + float(edge[1]) * 1e-9 / 2)
    assert bench.STEP_BEFORE_S < start
    assert bench.BURST_TRAN % bench.CARRIER_STEP in deck
    stop = float(re.search(r"^tran 10n (\S+)u 0 ", deck, re.M)[1]) * 1e-6
    assert bench.STEP_READ_S < stop
    baseband = (ROOT / "benches" / "slice_baseband.sp").read_text()
    assert all(old in baseband for old in bench.BASEBAND_STOP)


def test_convergence_without_a_finished_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.converge(tmp_path)
