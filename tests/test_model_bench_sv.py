import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bulrush.model import levels

ROOT = Path(__file__).resolve().parents[1]
KNOWN = Path(__file__).parent / "cases" / "model_params_known.txt"
QUIET = [f"+params={KNOWN}", "+noise_low_uv=0", "+noise_high_uv=0"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    path = tmp_path_factory.mktemp("model_bench") / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "model" / "bw_rx_model_bench.sv"),
                    str(ROOT / "model" / "bw_rx_model.sv"), str(ROOT / "rtl" / "bw_logic.sv")], check=True)
    return path


def run(vvp, folder, *arguments):
    return subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)


def detector_uv(dbm):
    """Settled detector output of the known parameters: gain 1 V/V^2 and a gate gain of 10."""
    return (10 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))) ** 2 * 1e6


def ber(vvp, folder, lines, *arguments):
    (folder / "points.txt").write_text("".join(line + "\n" for line in lines))
    return run(vvp, folder, "+mode=ber", "+points=points.txt", *QUIET, *arguments)


# bit errors and margins at a level, noise off
# 30 uV of offset puts the search on code -2, whose normal threshold is 0, so level L slices at L * 100 uV

def test_margins_follow_the_level_in_either_order(vvp, tmp_path):
    for order in ([3, 2], [2, 3]):
        output = ber(vvp, tmp_path, [f"-38 2.44e9 40 {level}" for level in order], "+offset_uv=30")
        assert output.returncode == 0, output.stdout + output.stderr
        assert "null_code = -2" in output.stdout
        found = {point.level: point for point in levels.points(output.stdout)}
        for level in order:
            assert found[level].errors == 0
            assert found[level].margin_one_uv == pytest.approx(detector_uv(-38) + 30 - 100 * level, abs=2)
            assert found[level].margin_zero_uv == pytest.approx(100 * level - 30, abs=0.5)


def test_a_weak_one_errs_on_every_one(vvp, tmp_path):
    # -50 dBm gives 100 uV at the detector, 170 uV under the threshold of level 3
    output = ber(vvp, tmp_path, ["-50 2.44e9 40 3"], "+offset_uv=30")
    point = levels.points(output.stdout)[0]
    assert point.errors == point.one_errors == point.ones
    assert point.margin_one_uv == pytest.approx(detector_uv(-50) + 30 - 300, abs=1)


def test_given_null_code_skips_the_search(vvp, tmp_path):
    # code -4 with level 3 slices at 100 uV
    output = ber(vvp, tmp_path, ["-38 2.44e9 20 3"], "+offset_uv=30", "+null_code=-4")
    assert "null_code = -4" in output.stdout
    assert levels.points(output.stdout)[0].margin_zero_uv == pytest.approx(70, abs=0.5)


def test_garbled_points_or_null_code_fail(vvp, tmp_path):
    output = ber(vvp, tmp_path, ["-38 2.44e9 20 3", "-38 2.44e9 twenty 3"], "+offset_uv=30")
    assert output.returncode != 0 and "line 2 is not" in output.stdout + output.stderr
    output = ber(vvp, tmp_path, ["-38 2.44e9 20 16"], "+offset_uv=30")
    assert output.returncode != 0 and "level 16" in output.stdout + output.stderr
    output = ber(vvp, tmp_path, ["-38 2.44e9 20 3"], "+offset_uv=30", "+null_code=16")
    assert output.returncode != 0 and "outside" in output.stdout + output.stderr
    output = run(vvp, tmp_path, "+mode=ber", "+points=none.txt", *QUIET, "+null_code=-2")
    assert output.returncode != 0 and "cannot open" in output.stdout + output.stderr


# the step at the burst's times

def step(output, name):
    return float(re.search(rf"^{name} = (\S+)$", output, re.M)[1])


def test_step_is_read_at_the_given_times(vvp, tmp_path):
    late = run(vvp, tmp_path, "+mode=step", *QUIET, "+before_ns=5", "+on_ns=15", "+read_ns=1445").stdout
    rise = step(late, "model_latch_step_uv") - step(late, "model_before_uv")
    assert rise == pytest.approx(detector_uv(-38) * 50, rel=1e-3)
    # three poles of 5 MHz, 50 ns after the keying: 1 - (1 + x + x^2 / 2) exp(-x) of the settled step, 0.29;
    # the model's 20 ns step of integration takes about a tenth off that
    early = run(vvp, tmp_path, "+mode=step", *QUIET, "+before_ns=5", "+on_ns=15", "+read_ns=65").stdout
    x = 2 * math.pi * 5e6 * 50e-9
    settled = 1 - (1 + x + x * x / 2) * math.exp(-x)
    assert step(early, "model_latch_step_uv") - step(early, "model_before_uv") == pytest.approx(rise * settled, rel=0.15)


def test_step_without_its_times_fails(vvp, tmp_path):
    output = run(vvp, tmp_path, "+mode=step", *QUIET, "+before_ns=5", "+on_ns=15")
    assert output.returncode != 0 and "read_ns" in output.stdout + output.stderr
    output = run(vvp, tmp_path, "+mode=step", *QUIET, "+before_ns=20", "+on_ns=15", "+read_ns=1445")
    assert output.returncode != 0 and "must rise" in output.stdout + output.stderr
