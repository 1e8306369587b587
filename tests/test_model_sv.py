import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_params_known.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "threshold.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(CASES / "model_threshold_bench.sv"),
                    str(ROOT / "model" / "bw_rx_model.sv")], check=True)
    return path


def run(vvp, *arguments):
    return subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)


def decisions(output):
    return {(int(code), int(half)): int(value) for code, half, value in re.findall(r"^decision (-?\d+) (\d) (\d)$", output, re.M)}


def test_threshold_is_code_plus_two_steps_and_half_lowers_it(vvp):
    # 470 uV lies between the thresholds of codes 2 and 3 (400 and 500 uV), and above 3 with half high (450 uV)
    found = decisions(run(vvp, f"+params={KNOWN}", "+offset_uv=470", "+noise_low_uv=0", "+noise_high_uv=0").stdout)
    assert len(found) == 64
    assert [found[(code, 0)] for code in range(-16, 16)] == [1] * 19 + [0] * 13
    assert [found[(code, 1)] for code in range(-16, 16)] == [1] * 20 + [0] * 12


def test_negative_offset_moves_the_flip_down(vvp):
    # -330 uV lies between the thresholds of codes -6 and -5 (-400 and -300 uV)
    found = decisions(run(vvp, f"+params={KNOWN}", "+offset_uv=-330", "+noise_low_uv=0", "+noise_high_uv=0").stdout)
    assert [found[(code, 0)] for code in range(-16, 16)] == [1] * 11 + [0] * 21


def test_step_is_the_square_law_through_both_gains(vvp):
    output = run(vvp, f"+params={KNOWN}", "+offset_uv=0", "+noise_low_uv=0", "+noise_high_uv=0").stdout
    before = float(re.search(r"^latch_before_uv (\S+)$", output, re.M)[1])
    after = float(re.search(r"^latch_after_uv (\S+)$", output, re.M)[1])
    port_peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (-38 / 10))
    expected = 1.0 * (10 * port_peak) ** 2 * 10 * 5
    assert (after - before) * 1e-6 == pytest.approx(expected, rel=2e-3)


def test_noise_sigma_sets_the_share_of_ones(vvp):
    # one sigma above the threshold decides 1 in 84% of the draws
    output = run(vvp, f"+params={KNOWN}", "+seed=3").stdout
    ones = int(re.search(r"^ones_of_4000 (\d+)$", output, re.M)[1])
    assert ones / 4000 == pytest.approx(0.841, abs=0.025)


def test_garbled_params_fail(vvp):
    result = run(vvp, f"+params={CASES / 'model_params_garbled.txt'}")
    assert result.returncode != 0 and "not 'name value'" in result.stdout + result.stderr


def test_missing_params_fail(vvp, tmp_path):
    result = run(vvp, f"+params={tmp_path / 'none.txt'}")
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr


def flips(output):
    """Clock indices at which the decision differs from the one before."""
    values = [int(value) for _, value in re.findall(r"^sign (\d+) (\d)$", output, re.M)]
    assert len(values) == 2000
    return [k for k in range(1, len(values)) if values[k] != values[k - 1]]


def test_low_band_holds_for_its_window(vvp):
    # on the threshold with the high band off, the decision can change only where a new low-band value is drawn
    changes = flips(run(vvp, f"+params={KNOWN}", "+flips", "+noise_high_uv=0", "+seed=5").stdout)
    assert len(changes) > 40
    assert len({k % 10 for k in changes}) == 1


def test_high_band_is_drawn_at_every_clock(vvp):
    changes = flips(run(vvp, f"+params={KNOWN}", "+flips", "+noise_low_uv=0", "+seed=5").stdout)
    assert len(changes) > 800
    assert len({k % 10 for k in changes}) == 10


def test_low_band_window_must_be_positive(vvp, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(KNOWN.read_text().replace("low_band_clocks 10", "low_band_clocks 0"))
    result = run(vvp, f"+params={params}")
    assert result.returncode != 0 and "low-band window" in result.stdout + result.stderr
