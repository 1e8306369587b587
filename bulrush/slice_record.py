"""Recorded runs of the slice bench outside CI, and the record that they write.

    python3 -m bulrush.slice_record convergence [--corners tt,ss_cold,ff_hot]   the carrier step against half of it
    python3 -m bulrush.slice_record receiver                                    the whole receiver, about an hour
    python3 -m bulrush.slice_record validation                                  the bench against that run
    python3 -m bulrush.slice_record document                                    doc/slice_record.rst from both
"""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .crossings import list_table
from .measure.slice import BITS, CARRIER_STEP
from .measure.wrdata import MeasureError

CONFIG = Path("signoff/bulrush.toml")
RECEIVER_CONFIG = Path("crossings/crossings.toml")
OUT = Path("build/slice_record")
DOCUMENT = Path("doc/slice_record.rst")
CORNERS = ["tt", "ss_cold", "ff_hot"]
VALIDATION_CORNER = "tt"
STEP_TOLERANCE_PCT = 2.0
MARGIN_TOLERANCE_SIGMA = 0.2
# every row parameter is given, so that signoff runs the one case and not each row's own
CASE = {"k_couple": 0, "forced_offset": 0, "rf_dbm": -38, "bit_delay": 0, "carrier_hz": 2.44e9}
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
SAMPLES = re.compile(r"^samples of (?P<name>\w+): (?P<value>\S+)$")


def printed(text):
    """{name: number or sample string} of the figures that the slice measurement prints."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                found[match["name"]] = float(match["value"])
            except ValueError:
                raise MeasureError(f"the figure {match['name']} = {match['value']!r} is not a number") from None
        elif match := SAMPLES.match(line.strip()):
            found[f"{match['name']}_samples"] = match["value"]
    return found


def simulate(config, bench, corner, at, out):
    """Runs one bench through signoff sim and returns the figures that its command printed."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1"]
    for name, value in (CASE | at).items():
        command += ["--at", f"{name}={value:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.console.txt").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    logs = sorted(Path(out, "spec", bench).glob("*/command.log"))
    if result.returncode or len(logs) != 1:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode} and left {len(logs)} command logs")
    found = printed(logs[0].read_text(errors="replace"))
    if "bit_errors" not in found:
        raise MeasureError(f"{logs[0]}: the bench printed no figures")
    return found


def step_error_pct(bench, half):
    """Largest difference of the detector steps at the bench's step from those at half of it, in percent."""
    return max(100 * abs(bench[name] - half[name]) / abs(half[name]) for name in ("detector_step_uv", "detector_step_long_uv"))


def compare(bench, receiver):
    """Sample decisions that differ, and the largest difference of a bit's margin in sigma of the bench's noise."""
    differing = [f"bit{index}" for index in range(len(BITS))
                 if bench[f"bit{index}_samples"] != receiver[f"bit{index}_samples"]]
    largest = max(abs(bench[f"bit{index}_margin_uv"] - receiver[f"bit{index}_margin_uv"]) / bench["sigma_uv"]
                  for index in range(len(BITS)))
    return differing, largest


def convergence(corners, jobs=1):
    cases = {(corner, half): ({"k_couple": 0, "carrier_step": CARRIER_STEP / 2} if half else {"k_couple": 0},
                              OUT / f"convergence_{corner}{'_half' if half else ''}")
             for corner in corners for half in (False, True)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {key: pool.submit(simulate, CONFIG, "slice", key[0], at, out) for key, (at, out) in cases.items()}
        found = {key: run.result() for key, run in runs.items()}
    return {corner: {"bench": found[corner, False], "half": found[corner, True],
                     "error_pct": step_error_pct(found[corner, False], found[corner, True])} for corner in corners}


def receiver():
    return simulate(RECEIVER_CONFIG, "slice_receiver", VALIDATION_CORNER, {"k_couple": 0}, OUT / "receiver")


def validation(whole):
    bench = simulate(CONFIG, "slice", VALIDATION_CORNER, {"k_couple": 0}, OUT / "validation_bench")
    differing, largest = compare(bench, whole["results"])
    return {"bench": bench, "receiver": whole["results"], "receiver_commit": whole["commit"], "differing": differing,
            "largest_sigma": largest}


def commit():
    result = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "benches", "circuits", "bulrush/measure"],
                            capture_output=True, text=True)
    return result.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def save(name, run):
    """Runs the record and saves its results with the commit that it started on."""
    started = commit()
    results = run()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.json").write_text(json.dumps({"commit": started, "results": results}, indent=1))


def load(name):
    path = OUT / f"{name}.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such record; run python3 -m bulrush.slice_record {name} first")
    return json.loads(path.read_text())


def verdict(passed):
    return "met" if passed else "missed"


def document(converged, validated):
    step_ps = CARRIER_STEP * 1e12
    lines = ["..", "   generated by python3 -m bulrush.slice_record document; do not edit", "",
             "Slice bench record", "==================", "",
             "The slice bench runs the carrier only through the blocks that it reaches (front end, detector, stage 1 "
             "with stage 2 on it, bias), at a maximum step of "
             f"{step_ps:g} ps from 20 ns before each burst to 20 ns after it, and drives stage 1, the DAC, stage 2, the "
             "latch and bw_logic from that run's detector outputs. The two runs below are made outside CI, on the drawn "
             "core as Magic extracts it and the other blocks as schematics, with ``k_couple`` = 0.", "",
             "Carrier step", "------------", "",
             f"Each corner's detector step, at the end of the first '1' and of the '11', at the bench's step and at "
             f"half of it, from the slice bench's own carrier run (``signoff sim {CONFIG} slice --corner CORNER`` with every "
             f"row parameter given, at its default and ``k_couple`` = 0, and with ``carrier_step`` = {CARRIER_STEP / 2:g} for "
             f"half the step). A step is converged when "
             f"both detector steps lie within {STEP_TOLERANCE_PCT:g}% of those at half the step. "
             f"Run on commit {converged['commit']}.", ""]
    rows = []
    for corner, result in converged["results"].items():
        bench, half = result["bench"], result["half"]
        rows.append([corner, f"{bench['detector_step_uv']:.1f}", f"{half['detector_step_uv']:.1f}",
                     f"{bench['detector_step_long_uv']:.1f}", f"{half['detector_step_long_uv']:.1f}",
                     f"{result['error_pct']:.2f}", verdict(result["error_pct"] <= STEP_TOLERANCE_PCT),
                     f"{bench['carrier_cpu_s']:.0f}", f"{half['carrier_cpu_s']:.0f}"])
    lines += list_table("", ["Corner", f"'1' at {step_ps:g} ps (uV)", f"at {step_ps / 2:g} ps (uV)",
                    f"'11' at {step_ps:g} ps (uV)", f"at {step_ps / 2:g} ps (uV)", "Largest difference (%)",
                    "Within 2%", "Carrier run (CPU s)", "At half the step (CPU s)"], rows)

    result = validated["results"]
    bench, receiver = result["bench"], result["receiver"]
    lines += ["", "Replay against the whole receiver", "---------------------------------", "",
              f"The bench at {VALIDATION_CORNER} against the whole receiver with the carrier through every block at the "
              f"same steps (``signoff sim {RECEIVER_CONFIG} slice_receiver --corner {VALIDATION_CORNER} --at k_couple=0``), "
              f"and the bench in the same case. "
              f"The replay stands when every sample's decision is the same and each bit's margin lies within "
              f"{MARGIN_TOLERANCE_SIGMA:g} sigma of the whole receiver's. The bench ran on commit {validated['commit']} and "
              f"the whole receiver on commit {result['receiver_commit']}.", ""]
    rows = []
    for index, bit in enumerate(BITS):
        difference = (bench[f"bit{index}_margin_uv"] - receiver[f"bit{index}_margin_uv"]) / bench["sigma_uv"]
        rows.append([str(index), str(bit), bench[f"bit{index}_samples"], receiver[f"bit{index}_samples"],
                     f"{bench[f'bit{index}_margin_uv']:.1f}", f"{receiver[f'bit{index}_margin_uv']:.1f}", f"{difference:+.3f}"])
    lines += list_table("", ["Bit", "Sent", "Bench samples", "Receiver samples", "Bench margin (uV)", "Receiver margin (uV)",
                    "Difference (sigma)"], rows)
    passed = not result["differing"] and result["largest_sigma"] <= MARGIN_TOLERANCE_SIGMA
    lines += ["", f"Decisions that differ: {', '.join(result['differing']) or 'none'}. Largest margin difference: "
              f"{result['largest_sigma']:.3f} sigma, with sigma {bench['sigma_uv']:.1f} uV. The replay is "
              f"{'allowed' if passed else 'not allowed'} by this run. Detector step at the end of the first '1': "
              f"{bench['detector_step_uv']:.1f} uV in the bench and {receiver['detector_step_uv']:.1f} uV in the whole "
              f"receiver. CPU time: {bench['static_cpu_s'] + bench['carrier_cpu_s'] + bench['baseband_cpu_s']:.0f} s for "
              f"the bench (static {bench['static_cpu_s']:.0f} s, carrier {bench['carrier_cpu_s']:.0f} s, baseband "
              f"{bench['baseband_cpu_s']:.0f} s) and {receiver['receiver_cpu_s']:.0f} s for the whole receiver.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.slice_record")
    commands = parser.add_subparsers(dest="command", required=True)
    steps = commands.add_parser("convergence")
    steps.add_argument("--corners", default=",".join(CORNERS))
    steps.add_argument("--jobs", type=int, default=1, help="runs at once, one core each")
    commands.add_parser("receiver")
    commands.add_parser("validation")
    commands.add_parser("document")
    args = parser.parse_args(argv)
    actions = {"convergence": lambda: save("convergence", lambda: convergence(args.corners.split(","), args.jobs)),
               "receiver": lambda: save("receiver", receiver),
               "validation": lambda: save("validation", lambda: validation(load("receiver"))),
               "document": lambda: DOCUMENT.write_text(document(load("convergence"), load("validation")))}
    try:
        actions[args.command]()
    except MeasureError as error:
        sys.exit(f"slice_record: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
